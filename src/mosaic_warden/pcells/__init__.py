from .geometry import LayoutError
from .library import LIBRARY_NAME, library, place

__all__ = ["LIBRARY_NAME", "LayoutError", "library", "place"]
