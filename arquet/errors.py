class SimError(RuntimeError):
    pass
