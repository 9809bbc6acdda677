from .rawfile import RawFileError, read

__all__ = ["RawFileError", "read"]
