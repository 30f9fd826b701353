* Written for tests/test_mim_array.py: a cornerCAP.lib whose cap_wcs product has an empty factor and which has no
* cap_bcs section.
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*
.param cap_cpara  = 1.1
.ENDL cap_wcs
