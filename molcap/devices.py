from molcap.tech import KIT, LIBRARY, LayoutError, check_kit, rule

MOS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
HV_LENGTH_MIN = 0.45
FINGER_WIDTH_MIN = 0.3
GRID = 0.01
DEVICES = ("nmosHV", "pmosHV", "cmim", "ptap1", "ntap1", "via_stack")
VIA_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def _library():
    import klayout.db as db

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise LayoutError(f"PCell library {LIBRARY} is not loaded: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return library


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise LayoutError(f"{name} must be a positive size in um, not {value!r}")


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def pcell(layout, device, parameters, kit=KIT):
    """A variant of an SG13_dev PCell in layout, with parameters given as strings."""
    check_kit(kit)
    if device not in DEVICES:
        raise LayoutError(f"unknown device {device!r}: molcap draws {', '.join(DEVICES)}")
    library = _library()
    declaration = library.layout().pcell_id(device)
    if declaration is None:
        raise LayoutError(f"{LIBRARY} has no PCell {device}")
    values = {name: value if isinstance(value, int) else str(value) for name, value in parameters.items()}
    cell = layout.cell(layout.add_pcell_variant(library, declaration, values))
    # KLayout reports a PCell's exception and goes on with an empty cell, so refuse that here
    if cell.bbox().empty():
        layout.delete_cell(cell.cell_index())
        raise LayoutError(f"{device} drew nothing for {values}")
    return cell


def check_mos(w, l, ng):
    _positive("w", w)
    _positive("l", l)
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise LayoutError(f"ng must be a whole number of fingers, not {ng!r}")
    finger = w / ng
    if finger < FINGER_WIDTH_MIN - 1e-9:
        raise LayoutError(f"finger width {finger:g} um is under {FINGER_WIDTH_MIN} um")
    if not _on_grid(finger):
        raise LayoutError(f"finger width {finger:g} um is no multiple of 10 nm")
    if l < HV_LENGTH_MIN - 1e-9:
        raise LayoutError(f"length {l:g} um is under the hv minimum of {HV_LENGTH_MIN} um")
    if not _on_grid(l):
        raise LayoutError(f"length {l:g} um is no multiple of 10 nm")


def mos(layout, device, w, l, ng=1, kit=KIT):
    """An nmosHV or pmosHV of total width w and length l (um) in ng fingers."""
    check_kit(kit)
    if device not in MOS:
        raise LayoutError(f"unknown transistor {device!r}: use {' or '.join(MOS)}")
    check_mos(w, l, ng)
    return pcell(layout, device, {"w": _um(w), "l": _um(l), "ng": str(ng)}, kit)


def nmos(layout, w, l, ng=1, kit=KIT):
    return mos(layout, "nmosHV", w, l, ng, kit)


def pmos(layout, w, l, ng=1, kit=KIT):
    return mos(layout, "pmosHV", w, l, ng, kit)


def cmim(layout, w, l, kit=KIT):
    """A MIM capacitor of w x l um."""
    check_kit(kit)
    _positive("w", w)
    _positive("l", l)
    smallest = rule("Mim_a")
    if min(w, l) < smallest - 1e-9:
        raise LayoutError(f"MIM side {min(w, l):g} um is under Mim.a ({smallest} um)")
    if not (_on_grid(w) and _on_grid(l)):
        raise LayoutError("MIM sides must be multiples of 10 nm")
    return pcell(layout, "cmim", {"w": _um(w), "l": _um(l)}, kit)


def tap(layout, device, w, l, kit=KIT):
    check_kit(kit)
    if device not in ("ptap1", "ntap1"):
        raise LayoutError(f"unknown tap {device!r}: use ptap1 or ntap1")
    _positive("w", w)
    _positive("l", l)
    if device == "ntap1" and min(w, l) < rule("NBL_a") - 1e-9:
        raise LayoutError(f"ntap1 side {min(w, l):g} um is under NBL.a ({rule('NBL_a')} um), as the PCell draws nBuLay")
    return pcell(layout, device, {"w": _um(w), "l": _um(l)}, kit)


def ptap(layout, w, l, kit=KIT):
    return tap(layout, "ptap1", w, l, kit)


def ntap(layout, w, l, kit=KIT):
    return tap(layout, "ntap1", w, l, kit)


def via_stack(layout, bottom, top, columns=1, rows=1, kit=KIT):
    """The kit's via_stack PCell from layer bottom to layer top, centred on the origin."""
    check_kit(kit)
    for name in (bottom, top):
        if name not in VIA_LAYERS:
            raise LayoutError(f"via_stack can't reach {name!r}")
    if VIA_LAYERS.index(bottom) >= VIA_LAYERS.index(top):
        raise LayoutError(f"via_stack needs a bottom layer under its top layer, not {bottom} to {top}")
    for name, value in (("columns", columns), ("rows", rows)):
        if not isinstance(value, int) or value < 1:
            raise LayoutError(f"{name} must be a whole number of vias, not {value!r}")
    return pcell(layout, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, kit)

