"""Input errors"""


class InputError(Exception):
    """A technology file or recipe that cannot be used, naming file, key and reason."""

    def __init__(self, path, key, reason):
        self.path = str(path)
        self.key = key
        self.reason = reason
        super().__init__(f"{self.path}: {key}: {reason}")
