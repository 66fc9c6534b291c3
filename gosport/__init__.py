# =============================================================================
# __init__.py  gosport register file sizer
# =============================================================================

__version__ = "0.1.0"


def size(words=16, bits=16, rbl_split=1, **options):
    """Size a block for the least area; returns the design data (see gosport.sizer)."""
    from gosport.sizer import size as run
    return run(words=words, bits=bits, rbl_split=rbl_split, **options)
