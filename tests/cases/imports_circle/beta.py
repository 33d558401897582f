def second():
    # imported where it is used, which hides the circle until the call
    from .alpha import first
    return first
