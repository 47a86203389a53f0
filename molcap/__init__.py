from molcap.tech import KIT, LayoutError, check_kit

__all__ = ["KIT", "LayoutError", "check_kit"]
