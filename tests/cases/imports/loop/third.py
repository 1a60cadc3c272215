import loop.first


def begin():
    return loop.first.start()
