class MeasError(Exception):
    """A measurement input that is missing, damaged or does not cover the request."""
