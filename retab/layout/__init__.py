from .presyn import build

__all__ = ["build"]
