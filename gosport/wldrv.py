# =============================================================================
# wldrv.py  read and write word-line driver column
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

NAME     = "rf_wldrv"
TCL      = "wldrv.tcl"
PROC     = "draw_wldrv"
TEMPLATE = "rf_wldrv.spice.j2"


def ports(design):
    raise DesignError(f"{NAME} is not drawn yet")


def tcl(design):
    raise DesignError(f"{NAME} is not drawn yet")


def variables(design):
    raise DesignError(f"{NAME} is not drawn yet")
