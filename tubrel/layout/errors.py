class LayoutError(RuntimeError):
    pass
