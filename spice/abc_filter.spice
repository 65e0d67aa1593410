* pre-biased log-domain resonant low-pass, q = 4

.subckt abc_filter vdd vss vin idac ibias band_a band_b
xcore vdd vss vin idac ibias v2 d1 d1 d2 d2 abc_filter_core
xoutput vdd vss v2 band_a band_b abc_filter_output
.ends abc_filter
