from .rawfile import RawFileError, read, read_ac

__all__ = ["RawFileError", "read", "read_ac"]
