"""hayfet: RF layout primitives and a wideband LNA on the open kits under PDK_ROOT."""

__version__ = "0.1.0"
