# Written for tests/test_mim_array.py: a capacitor generator proc that grows its box by half of w on each side
# but never by half of l.
proc sg13g2::cap_device {parameters} {
    set hw [/ $w 2.0]
    set hl [/ $l 2.0]
    box grow e ${hw}um
    box grow w ${hw}um
    paint ${cap_type}
}
