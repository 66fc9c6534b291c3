# =============================================================================
# netlist.py  SPICE netlists of the pair cell and array
# =============================================================================

import os
from pathlib import Path

import jinja2

from gosport import colend, enable, wldrv
from gosport.design import DesignError, atomic_write

PACKAGE   = Path(__file__).resolve().parent
REPO      = PACKAGE.parent
TEMPLATES = PACKAGE / "templates"
PAIR      = "rf_pair"
LEAVES    = (wldrv, colend, enable)


def array_name(design):
    return f"{design['block']}_array"


def source_name(design_path):
    """Design path relative to the repo, or as given when it lies outside."""
    try:
        return Path(design_path).resolve().relative_to(REPO).as_posix()
    except ValueError:
        return Path(design_path).as_posix()


def render(design, design_path, out_dir="cells", pair=None):
    """The pair tile and array netlists, or with pair the tile alone under that name."""
    # Files keep their trailing newline and block tags stay as written, so
    # a fresh render matches the committed cells byte for byte.
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.fspath(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    source = source_name(design_path)

    # Render everything before the first write
    cell = pair or PAIR
    jobs = [
        ("rf_pair.spice.j2", f"{cell}.spice",
         {"source": source, "cell": cell, "devices": design["devices"]}),
    ]
    if pair is None:
        jobs.append(
            ("rf_array.spice.j2", f"{array_name(design)}.spice",
             {"source": source, "cell": array_name(design), "pair": PAIR,
              "words": design["words"], "bits": design["bits"]}))
        for leaf in LEAVES:
            jobs.append((leaf.TEMPLATE, f"{leaf.NAME}.spice",
                         {"source": source, "cell": leaf.NAME, **leaf.variables(design)}))
    rendered = []
    for template, name, variables in jobs:
        try:
            text = environment.get_template(template).render(**variables)
        except jinja2.TemplateError as error:
            raise DesignError(f"{template}: {error}") from None
        rendered.append((os.path.join(out_dir, name), text))

    # Write
    os.makedirs(out_dir, exist_ok=True)
    for path, text in rendered:
        atomic_write(path, text)
    return [path for path, _ in rendered]
