# ==============================================================================
# __init__.py  Bandgap reference sizing tool
# ==============================================================================

__version__ = "0.1.0"
__all__ = ["BandgapDesign", "size_bandgap"]


# Loaded on first use, so "python -m tapsor.design" and the light modules
# do not pull in the solver.
def __getattr__(name):
    if name in __all__:
        from . import design
        return getattr(design, name)
    raise AttributeError(f"module 'tapsor' has no attribute '{name}'")
