* behavioural divider: 30, 31 or 32 DCO periods a cycle, ratio loaded on its own output edge
* restart holds the count at its end, so the first edge comes one DCO period after release
.subckt velspur_div in ratio0 ratio1 restart out outb vdd vss
.model div_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model div_flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model div_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
abridge [in ratio0 ratio1 restart] [clock next_ratio0 next_ratio1 reset] div_in

* count, held ratio code and output, all on the dco edge
anext [count0 count1 count2 count3 count4 held0 held1 next_ratio0 next_ratio1 reset]
+ [d_count0 d_count1 d_count2 d_count3 d_count4 d_held0 d_held1 d_out] div_table
.model div_table d_genlut(rise_delay=[1e-12] fall_delay=[1e-12] input_load=[1e-15]
+ table_values="10101010101010101010101010101000101010101010101010101010101010001010101010101010101010101010101010101010101010101010101010101010101010101010101010101010101010001010101010101010101010101010100010101010101010101010101010101010101010101010101010101010101010101010101010101010101010101010100010101010101010101010101010101000101010101010101010101010101010101010101010101010101010101010101010101010101010101010101010101000101010101010101010101010101010001010101010101010101010101010101010101010101010101010101010101010111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110110011001100110011001100110000001100110011001100110011001100100011001100110011001100110011001100110011001100110011001100110011001100110011001100110011001100000011001100110011001100110011001000110011001100110011001100110011001100110011001100110011001100110011001100110011001100110011000000110011001100110011001100110010001100110011001100110011001100110011001100110011001100110011001100110011001100110011001100110000001100110011001100110011001100100011001100110011001100110011001100110011001100110011001100110011011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111000111100001111000011110000110000001111000011110000111100001110000011110000111100001111000011110000111100001111000011110000111100001111000011110000111100001100000011110000111100001111000011100000111100001111000011110000111100001111000011110000111100001111000011110000111100001111000011000000111100001111000011110000111000001111000011110000111100001111000011110000111100001111000011110000111100001111000011110000110000001111000011110000111100001110000011110000111100001111000011110000111100001111000011110000111101111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111100000001111111100000000111111000000000011111111000000001111111000000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111110000000000111111110000000011111110000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111100000000001111111100000000111111100000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111000000000011111111000000001111111000000000111111110000000011111111000000001111111100000000111111110111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111110000000000000001111111111111100000000000000000011111111111111100000000000000000111111111111111100000000000000001111111111111111000000000000000011111111111111000000000000000000111111111111111000000000000000001111111111111111000000000000000011111111111111110000000000000000111111111111110000000000000000001111111111111110000000000000000011111111111111110000000000000000111111111111111100000000000000001111111111111100000000000000000011111111111111100000000000000000111111111111111100000000000000001111111111111111011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111000000000000000000000000000000001111111111111111111111111111110000000000000000000000000000000000111111111111111111111111111111100000000000000000000000000000011111111111111111111111111111111111000000000000000000000000000000011111111111111111111111111111111100000000000000000000000000000000111111111111111111111111111111000000000000000000000000000000000011111111111111111111111111111110000000000000000000000000000001111111111111111111111111111111111100000000000000000000000000000001111111111111111111111111111111110000000000000000000000000000000011111111111111111111111111111111000000000000000000000000000000001111111111111111111111111111111100000000000000000000000000000000111111111111111111111111111111110000000000000000000000000000000011111111111111111111111111111111000000000000000000000000000000001111111111111111111111111111111100000000000000000000000000000000111111111111111111111111111111110000000000000000000000000000000011111111111111111111111111111111000000000000000000000000000000001111111111111111111111111111111100000000000000000000000000000000000000000000000000000000000000001111111111111111111111111111111011111111111111111111111111111110000000000000000000000000000000000000000000000000000000000000000011111111111111111111111111111110111111111111111111111111111111100000000000000000000000000000011100000000000000000000000000000011111111111111111111111111111111111111111111111111111111111111111100000000000000000000000000000111000000000000000000000000000000111111111111111111111111111111111111111111111111111111111111111111000000000000000000000000000000000000000000000000000000000000000011111111111111111111111111111111111111111111111111111111111111110000000000000000000000000000000000000000000000000000000000000000111111111111111111111111111111111111111111111111111111111111111100000000000000000000000000000000000000000000000000000000000000001111111111111111111111111111111111111111111111111111111111111111000000000000000000000000000000000000000000000000000000000000000011111111111111111111111111111111111111111111111111111111111111111111111111111110000000000000011111111111111111100000000000000011111111111111111000000000000000011111111111111110000000000000000111111111111111100000000000000111111111111111111000000000000000111111111111111110000000000000000111111111111111100000000000000001111111111111111000000000000001111111111111111110000000000000001111111111111111100000000000000001111111111111111000000000000000011111111111111110000000000000011111111111111111100000000000000011111111111111111000000000000000011111111111111110000000000000000100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000")
acount0 d_count0 clock null null count0 nc0 div_flop
acount1 d_count1 clock null null count1 nc1 div_flop
acount2 d_count2 clock null null count2 nc2 div_flop
acount3 d_count3 clock null null count3 nc3 div_flop
acount4 d_count4 clock null null count4 nc4 div_flop
aheld0 d_held0 clock null null held0 nh0 div_flop
aheld1 d_held1 clock null null held1 nh1 div_flop
aout d_out clock null null output output_b div_flop
adrive [output output_b] [out outb] div_out
cin in vss 5f
.ends
