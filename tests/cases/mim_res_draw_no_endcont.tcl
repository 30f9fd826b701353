# Written for tests/test_mim_array.py: a resistor draw proc that sets every spacing but the end contact's.
proc sky130::sky130_fd_pr__res_generic_po_draw {parameters} {
    set newdict [dict create \
	    res_type		npres \
	    end_spacing		0.48 \
	    res_to_cont		0.575 \
    ]
}
