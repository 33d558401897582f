from .beta import second
