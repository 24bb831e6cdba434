* behavioural detector: a flip-flop on d, clocked by the rising edge of clk
.subckt velspur_bbpd clk d db q qb vdd vss
.model bbpd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bbpd_flop d_dff(clk_delay=300e-12 set_delay=300e-12 reset_delay=300e-12 rise_delay=50e-12 fall_delay=50e-12 ic=0)
.model bbpd_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
abridge [clk d] [clock data] bbpd_in
aflop data clock null null sample sample_b bbpd_flop
adrive [sample sample_b] [q qb] bbpd_out
cclk clk vss 5f
cd d vss 3f
cdb db vss 3f
.ends
