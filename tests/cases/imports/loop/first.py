from .second import wait


def start():
    return wait()
