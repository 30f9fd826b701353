* Written for tests/test_mim_array.py: a SKY130 cap corner file whose sw_cap_mim_ca is a plain number, not of the
* form {nom+corner_factor*step}.
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}
