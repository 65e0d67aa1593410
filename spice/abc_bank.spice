* bank top: two channels an octave apart on one microphone, wiring of the leaf blocks only

.subckt abc_bank vdd vss mic iref ienv_a ienv_b code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 half_a code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 half_b tone strobe cal_en cal_en_a cal_en_b hold cmp_a cmp_b trim0 trim1 trim2 trim3 trim4 trim5
xbias vdd vss iref ib_input ib_dac_a ib_filter_a ib_envelope_a ib_dac_b ib_filter_b ib_envelope_b abc_bias_bank
xinput vdd vss mic vin_a ib_input tone cal_en abc_input
xinputb vdd vss mic vin_b ib_input abc_input_b

* channel a
xdaca vdd vss ib_dac_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 half_a idac_a abc_dac
xfiltera vdd vss vin_a idac_a ib_filter_a band_a_a band_b_a abc_filter
xenvelopea vdd vss band_a_a ib_envelope_a hold mean_a ienv_a abc_envelope
xcomparatora vdd vss band_b_a mean_a strobe cal_en_a trim0 trim1 trim2 trim3 trim4 trim5 cmp_a abc_comparator
cwband_a_a band_a_a vss 20f
cwband_b_a band_b_a vss 40f
cwmean_a mean_a vss 40f

* channel b
xdacb vdd vss ib_dac_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 half_b idac_b abc_dac
xfilterb vdd vss vin_b idac_b ib_filter_b band_a_b band_b_b abc_filter
xenvelopeb vdd vss band_a_b ib_envelope_b hold mean_b ienv_b abc_envelope mean_caps=2
xcomparatorb vdd vss band_b_b mean_b strobe cal_en_b trim0 trim1 trim2 trim3 trim4 trim5 cmp_b abc_comparator
cwband_a_b band_a_b vss 20f
cwband_b_b band_b_b vss 40f
cwmean_b mean_b vss 40f
.ends abc_bank
