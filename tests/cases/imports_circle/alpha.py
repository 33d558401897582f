from . import beta


def first():
    return beta.second()
