def wait():
    from . import first

    return first
