"""Placement and routing grids of sky130.yaml as laygo2 grid objects."""

import numpy as np
from laygo2.object.database import GridLibrary
from laygo2.object.grid import (CircularMapping, CircularMappingArray, OneDimGrid,
                                PlacementGrid, RoutingGrid)


def _axis(name, spec):
    return OneDimGrid(name=name, scope=spec["scope"], elements=spec["elements"])


def _mapping(values, dtype=int):
    return CircularMapping(elements=values, dtype=dtype)


def load_grids(templates, params=None):
    if params is None:
        from . import load_params
        params = load_params()
    library = GridLibrary(name="sky130_grids")
    for name, spec in params["grids"].items():
        vertical, horizontal = spec["vertical"], spec["horizontal"]
        vgrid = _axis(name + "_v", vertical)
        hgrid = _axis(name + "_h", horizontal)
        if spec["type"] == "placement":
            library.append(PlacementGrid(name=name, vgrid=vgrid, hgrid=hgrid))
            continue

        via = templates[spec["via"]]
        columns, rows = len(vertical["elements"]), len(horizontal["elements"])
        viamap = CircularMappingArray(
            elements=np.array([[via] * rows for _ in range(columns)], dtype=object), dtype=object)
        library.append(RoutingGrid(
            name=name, vgrid=vgrid, hgrid=hgrid,
            vwidth=_mapping(vertical["width"]), hwidth=_mapping(horizontal["width"]),
            vextension=_mapping(vertical["extension"]), hextension=_mapping(horizontal["extension"]),
            vextension0=_mapping(vertical["extension"]), hextension0=_mapping(horizontal["extension"]),
            vlayer=_mapping([[layer, "drawing"] for layer in vertical["layer"]], dtype=object),
            hlayer=_mapping([[layer, "drawing"] for layer in horizontal["layer"]], dtype=object),
            pin_vlayer=_mapping([[layer, "pin"] for layer in vertical["layer"]], dtype=object),
            pin_hlayer=_mapping([[layer, "pin"] for layer in horizontal["layer"]], dtype=object),
            viamap=viamap, primary_grid=spec["primary_grid"],
            xcolor=_mapping(["not MPL"] * columns, dtype=object),
            ycolor=_mapping(["not MPL"] * rows, dtype=object)))
    return library
