* adc_logic on Icarus through d_cosim, with bridges at its own ports

.subckt adc_logic_cosim clk rst_n cal t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 
+ l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst l_cmp l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0  valid
ain [clk rst_n cal t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ] [dclk drst_n dcal dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 ] tologic
alogic [dclk drst_n dcal dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 ] [q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ] logic
aout [q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ] [l_a_smp l_a_top l_az l_a_hold l_a_rst l_b_smp l_b_tie l_b_hold l_b_rst l_cmp l_cs l_c1 l_c2 l_ev l_eaz l_upd l_ovr l_ovp l_ovn code9 code8 code7 code6 code5 code4 code3 code2 code1 code0  valid] fromlogic
.model tologic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_cosim.vvp"] delay=200p
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends
