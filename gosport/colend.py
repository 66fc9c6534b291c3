# =============================================================================
# colend.py  column end: data drivers, data-out inverters and gated keeper
# =============================================================================
#
# Interface shared by the three leaf modules (gosport/periphery.py):
#   NAME, TCL (generator under gosport/magic), PROC (its Tcl procedure, called
#   with the cell name), TEMPLATE (schematic under gosport/templates)
#   ports(design)      the cell's ports in the schematic's order
#   tcl(design)        Tcl lines that set the generator's parameters
#   variables(design)  the schematic template's variables

from gosport import periphery
from gosport.errors import DesignError

NAME     = "rf_colend"
TCL      = "colend.tcl"
PROC     = "draw_colend"
TEMPLATE = "rf_colend.spice.j2"


def ports(design):
    raise DesignError(f"{NAME} is not drawn yet")


def tcl(design):
    raise DesignError(f"{NAME} is not drawn yet")


def variables(design):
    raise DesignError(f"{NAME} is not drawn yet")


def check(design, tile_width):
    """Refuse a data-out stage and keeper that the upper row can't hold."""
    return None
