# Budget inputs with round numbers for hand-computed answers
# sigma(Vos): pair sqrt(2)*6/sqrt(18) = 2 mV, mirror 0.5*sqrt(2)*4/sqrt(8) = 1 mV, so sqrt(5) mV in total
# VDR = 1.62 - 0.62 - 0.3 = 0.7 V, reset switch sigma 5/sqrt(4) = 2.5 mV
# MIM 10 um x 10 um at 2 fF/um2 = 200 fF, sigma 200 fF * 0.5 % um / 10 um = 0.1 fF

[kit]
pfet_01v8_avt_mv_um = 6.0
nfet_01v8_avt_mv_um = 4.0
nfet_01v8_lvt_avt_mv_um = 5.0
nfet_01v8_vt_scale_length = [0.0, 8.0, 1.0]
nfet_01v8_vt_scale_width = [0.0, 7.0, 1.0]
nfet_01v8_vt_scale_area = [0.0, 56.0, 1.0]
mim_area_mismatch_pct_um = 0.5
mim_density_ff_um2 = 2.0
mim_edge_growth_um = 0.0

[input_pair]
width_um = 4.5
length_um = 2.0
instances_per_side = 2

[mirror]
width_um = 2.0
length_um = 2.0
instances_per_side = 2
gm_ratio = 0.5

[reset_switch]
width_um = 2.0
length_um = 2.0
vth_v = 0.62

[integration_node]
mim_width_um = 10.0
mim_length_um = 10.0
cd_total_ff = 250.0

[conversion]
vrst_v = 1.62
vref_v = 0.3
temperature_c = 27.0
fclk_hz = 1.0e6
bits = 8
half_scale_code = 128

[dark_current]
at_27c_fa = 10.0
doubling_c = 8.0
nonuniformity = 0.2
temperatures_c = [27.0, 83.0]
