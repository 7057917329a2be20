class MeasurementError(ValueError):
    pass


class NetlistError(ValueError):
    pass
