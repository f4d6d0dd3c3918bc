* comparator_2 plain deck: the vectors of paths 1, 5, 8, 2, 9, 6, 3, 4, 7, 10 in turn, written by stages/plain_deck.tcl
* The including deck gives the models, the cells, the supply vdd, the clock
* driver's high and low times evaluate and precharge, and the clock's rise
* and fall delays clock_rise and clock_fall from the driver's input to the stage.

.param ramp=0.08333n start=0.2n half={vdd/2} low={0.1*vdd} high={0.9*vdd}
.param low_phase={precharge+clock_rise-clock_fall}
.func rise_at(k) {start+(k-1)*(evaluate+precharge)+ramp/2+clock_rise}
.func fall_at(k) {start+(k-1)*(evaluate+precharge)+evaluate+ramp/2+clock_fall}
* Held inputs change into vector k from a quarter to half of the low phase before it
.func change_from(k) {fall_at(k-1)+0.25*low_phase}
.func change_to(k) {fall_at(k-1)+0.5*low_phase}
vsup sup 0 {vdd}

* Clock driver input: rise, evaluate, fall, precharge, 10 times
vclock clock_in 0 PWL(0 0
+ {start+0*(evaluate+precharge)} 0 {start+0*(evaluate+precharge)+ramp} {vdd} {start+0*(evaluate+precharge)+evaluate} {vdd} {start+0*(evaluate+precharge)+evaluate+ramp} 0
+ {start+1*(evaluate+precharge)} 0 {start+1*(evaluate+precharge)+ramp} {vdd} {start+1*(evaluate+precharge)+evaluate} {vdd} {start+1*(evaluate+precharge)+evaluate+ramp} 0
+ {start+2*(evaluate+precharge)} 0 {start+2*(evaluate+precharge)+ramp} {vdd} {start+2*(evaluate+precharge)+evaluate} {vdd} {start+2*(evaluate+precharge)+evaluate+ramp} 0
+ {start+3*(evaluate+precharge)} 0 {start+3*(evaluate+precharge)+ramp} {vdd} {start+3*(evaluate+precharge)+evaluate} {vdd} {start+3*(evaluate+precharge)+evaluate+ramp} 0
+ {start+4*(evaluate+precharge)} 0 {start+4*(evaluate+precharge)+ramp} {vdd} {start+4*(evaluate+precharge)+evaluate} {vdd} {start+4*(evaluate+precharge)+evaluate+ramp} 0
+ {start+5*(evaluate+precharge)} 0 {start+5*(evaluate+precharge)+ramp} {vdd} {start+5*(evaluate+precharge)+evaluate} {vdd} {start+5*(evaluate+precharge)+evaluate+ramp} 0
+ {start+6*(evaluate+precharge)} 0 {start+6*(evaluate+precharge)+ramp} {vdd} {start+6*(evaluate+precharge)+evaluate} {vdd} {start+6*(evaluate+precharge)+evaluate+ramp} 0
+ {start+7*(evaluate+precharge)} 0 {start+7*(evaluate+precharge)+ramp} {vdd} {start+7*(evaluate+precharge)+evaluate} {vdd} {start+7*(evaluate+precharge)+evaluate+ramp} 0
+ {start+8*(evaluate+precharge)} 0 {start+8*(evaluate+precharge)+ramp} {vdd} {start+8*(evaluate+precharge)+evaluate} {vdd} {start+8*(evaluate+precharge)+evaluate+ramp} 0
+ {start+9*(evaluate+precharge)} 0 {start+9*(evaluate+precharge)+ramp} {vdd} {start+9*(evaluate+precharge)+evaluate} {vdd} {start+9*(evaluate+precharge)+evaluate+ramp} 0
+ )
xclock clock_in 0 0 sup sup clock clock_n burnish__clkdiff_4

* Inputs
va1 in_A1 0 PWL(0 {vdd}
+ {change_from(2)} {vdd} {change_to(2)} 0
+ {change_from(3)} 0 {change_to(3)} 0
+ {change_from(4)} 0 {change_to(4)} {vdd}
+ {change_from(5)} {vdd} {change_to(5)} {vdd}
+ {change_from(6)} {vdd} {change_to(6)} {vdd}
+ {change_from(7)} {vdd} {change_to(7)} 0
+ {change_from(8)} 0 {change_to(8)} 0
+ {change_from(9)} 0 {change_to(9)} {vdd}
+ {change_from(10)} {vdd} {change_to(10)} 0
+ )
va1_n in_A1_N 0 PWL(0 0
+ {change_from(2)} 0 {change_to(2)} {vdd}
+ {change_from(3)} {vdd} {change_to(3)} {vdd}
+ {change_from(4)} {vdd} {change_to(4)} 0
+ {change_from(5)} 0 {change_to(5)} 0
+ {change_from(6)} 0 {change_to(6)} 0
+ {change_from(7)} 0 {change_to(7)} {vdd}
+ {change_from(8)} {vdd} {change_to(8)} {vdd}
+ {change_from(9)} {vdd} {change_to(9)} 0
+ {change_from(10)} 0 {change_to(10)} {vdd}
+ )
va0 in_A0 0 PWL(0 {vdd}
+ {change_from(2)} {vdd} {change_to(2)} {vdd}
+ {change_from(3)} {vdd} {change_to(3)} 0
+ {change_from(4)} 0 {change_to(4)} 0
+ {change_from(5)} 0 {change_to(5)} 0
+ {change_from(6)} 0 {change_to(6)} {vdd}
+ {change_from(7)} {vdd} {change_to(7)} {vdd}
+ {change_from(8)} {vdd} {change_to(8)} 0
+ {change_from(9)} 0 {change_to(9)} 0
+ {change_from(10)} 0 {change_to(10)} {vdd}
+ )
va0_n in_A0_N 0 PWL(0 0
+ {change_from(2)} 0 {change_to(2)} 0
+ {change_from(3)} 0 {change_to(3)} {vdd}
+ {change_from(4)} {vdd} {change_to(4)} {vdd}
+ {change_from(5)} {vdd} {change_to(5)} {vdd}
+ {change_from(6)} {vdd} {change_to(6)} 0
+ {change_from(7)} 0 {change_to(7)} 0
+ {change_from(8)} 0 {change_to(8)} {vdd}
+ {change_from(9)} {vdd} {change_to(9)} {vdd}
+ {change_from(10)} {vdd} {change_to(10)} 0
+ )
vb1 in_B1 0 PWL(0 {vdd}
+ {change_from(2)} {vdd} {change_to(2)} 0
+ {change_from(3)} 0 {change_to(3)} 0
+ {change_from(4)} 0 {change_to(4)} {vdd}
+ {change_from(5)} {vdd} {change_to(5)} {vdd}
+ {change_from(6)} {vdd} {change_to(6)} {vdd}
+ {change_from(7)} {vdd} {change_to(7)} 0
+ {change_from(8)} 0 {change_to(8)} 0
+ {change_from(9)} 0 {change_to(9)} 0
+ {change_from(10)} 0 {change_to(10)} {vdd}
+ )
vb1_n in_B1_N 0 PWL(0 0
+ {change_from(2)} 0 {change_to(2)} {vdd}
+ {change_from(3)} {vdd} {change_to(3)} {vdd}
+ {change_from(4)} {vdd} {change_to(4)} 0
+ {change_from(5)} 0 {change_to(5)} 0
+ {change_from(6)} 0 {change_to(6)} 0
+ {change_from(7)} 0 {change_to(7)} {vdd}
+ {change_from(8)} {vdd} {change_to(8)} {vdd}
+ {change_from(9)} {vdd} {change_to(9)} {vdd}
+ {change_from(10)} {vdd} {change_to(10)} 0
+ )
vb0 in_B0 0 PWL(0 {vdd}
+ {change_from(2)} {vdd} {change_to(2)} 0
+ {change_from(3)} 0 {change_to(3)} {vdd}
+ {change_from(4)} {vdd} {change_to(4)} 0
+ {change_from(5)} 0 {change_to(5)} {vdd}
+ {change_from(6)} {vdd} {change_to(6)} 0
+ {change_from(7)} 0 {change_to(7)} {vdd}
+ {change_from(8)} {vdd} {change_to(8)} 0
+ {change_from(9)} 0 {change_to(9)} 0
+ {change_from(10)} 0 {change_to(10)} 0
+ )
vb0_n in_B0_N 0 PWL(0 0
+ {change_from(2)} 0 {change_to(2)} {vdd}
+ {change_from(3)} {vdd} {change_to(3)} 0
+ {change_from(4)} 0 {change_to(4)} {vdd}
+ {change_from(5)} {vdd} {change_to(5)} 0
+ {change_from(6)} 0 {change_to(6)} {vdd}
+ {change_from(7)} {vdd} {change_to(7)} 0
+ {change_from(8)} 0 {change_to(8)} {vdd}
+ {change_from(9)} {vdd} {change_to(9)} {vdd}
+ {change_from(10)} {vdd} {change_to(10)} {vdd}
+ )

* The stage, with 5 fF on each output
xstage clock in_A1 in_A1_N in_A0 in_A0_N in_B1 in_B1_N in_B0 in_B0_N 0 0 sup sup out_gt out_eq out_lt comparator_2
cgt out_gt 0 0.005p
ceq out_eq 0 0.005p
clt out_lt 0 0.005p

.tran 1p {start+10*(evaluate+precharge)+1n} 0 5p

* The clock at the stage crossing half the supply
.meas tran clock_rise1 when v(clock)=half rise=1
.meas tran clock_fall1 when v(clock)=half fall=1
.meas tran clock_rise2 when v(clock)=half rise=2
.meas tran clock_fall2 when v(clock)=half fall=2
.meas tran clock_rise3 when v(clock)=half rise=3
.meas tran clock_fall3 when v(clock)=half fall=3
.meas tran clock_rise4 when v(clock)=half rise=4
.meas tran clock_fall4 when v(clock)=half fall=4
.meas tran clock_rise5 when v(clock)=half rise=5
.meas tran clock_fall5 when v(clock)=half fall=5
.meas tran clock_rise6 when v(clock)=half rise=6
.meas tran clock_fall6 when v(clock)=half fall=6
.meas tran clock_rise7 when v(clock)=half rise=7
.meas tran clock_fall7 when v(clock)=half fall=7
.meas tran clock_rise8 when v(clock)=half rise=8
.meas tran clock_fall8 when v(clock)=half fall=8
.meas tran clock_rise9 when v(clock)=half rise=9
.meas tran clock_fall9 when v(clock)=half fall=9
.meas tran clock_rise10 when v(clock)=half rise=10
.meas tran clock_fall10 when v(clock)=half fall=10

* 1 where each input edge lies inside the phase that the convention allows
.meas tran timing2 param='(change_from(2) > clock_fall1)*(change_to(2) < clock_rise2)'
.meas tran timing3 param='(change_from(3) > clock_fall2)*(change_to(3) < clock_rise3)'
.meas tran timing4 param='(change_from(4) > clock_fall3)*(change_to(4) < clock_rise4)'
.meas tran timing5 param='(change_from(5) > clock_fall4)*(change_to(5) < clock_rise5)'
.meas tran timing6 param='(change_from(6) > clock_fall5)*(change_to(6) < clock_rise6)'
.meas tran timing7 param='(change_from(7) > clock_fall6)*(change_to(7) < clock_rise7)'
.meas tran timing8 param='(change_from(8) > clock_fall7)*(change_to(8) < clock_rise8)'
.meas tran timing9 param='(change_from(9) > clock_fall8)*(change_to(9) < clock_rise9)'
.meas tran timing10 param='(change_from(10) > clock_fall9)*(change_to(10) < clock_rise10)'
.meas tran timing param='timing2*timing3*timing4*timing5*timing6*timing7*timing8*timing9*timing10'

* Each output where the clock at the stage falls through half the supply
.meas tran end1_gt find v(out_gt) when v(clock)=half fall=1
.meas tran end1_eq find v(out_eq) when v(clock)=half fall=1
.meas tran end1_lt find v(out_lt) when v(clock)=half fall=1
.meas tran end2_gt find v(out_gt) when v(clock)=half fall=2
.meas tran end2_eq find v(out_eq) when v(clock)=half fall=2
.meas tran end2_lt find v(out_lt) when v(clock)=half fall=2
.meas tran end3_gt find v(out_gt) when v(clock)=half fall=3
.meas tran end3_eq find v(out_eq) when v(clock)=half fall=3
.meas tran end3_lt find v(out_lt) when v(clock)=half fall=3
.meas tran end4_gt find v(out_gt) when v(clock)=half fall=4
.meas tran end4_eq find v(out_eq) when v(clock)=half fall=4
.meas tran end4_lt find v(out_lt) when v(clock)=half fall=4
.meas tran end5_gt find v(out_gt) when v(clock)=half fall=5
.meas tran end5_eq find v(out_eq) when v(clock)=half fall=5
.meas tran end5_lt find v(out_lt) when v(clock)=half fall=5
.meas tran end6_gt find v(out_gt) when v(clock)=half fall=6
.meas tran end6_eq find v(out_eq) when v(clock)=half fall=6
.meas tran end6_lt find v(out_lt) when v(clock)=half fall=6
.meas tran end7_gt find v(out_gt) when v(clock)=half fall=7
.meas tran end7_eq find v(out_eq) when v(clock)=half fall=7
.meas tran end7_lt find v(out_lt) when v(clock)=half fall=7
.meas tran end8_gt find v(out_gt) when v(clock)=half fall=8
.meas tran end8_eq find v(out_eq) when v(clock)=half fall=8
.meas tran end8_lt find v(out_lt) when v(clock)=half fall=8
.meas tran end9_gt find v(out_gt) when v(clock)=half fall=9
.meas tran end9_eq find v(out_eq) when v(clock)=half fall=9
.meas tran end9_lt find v(out_lt) when v(clock)=half fall=9
.meas tran end10_gt find v(out_gt) when v(clock)=half fall=10
.meas tran end10_eq find v(out_eq) when v(clock)=half fall=10
.meas tran end10_lt find v(out_lt) when v(clock)=half fall=10

* Each dynamic node where the clock rises again, after a real precharge
.meas tran start2_gt find v(xstage.dyn_gt) when v(clock)=half rise=2
.meas tran start2_eq find v(xstage.dyn_eq) when v(clock)=half rise=2
.meas tran start2_lt find v(xstage.dyn_lt) when v(clock)=half rise=2
.meas tran start3_gt find v(xstage.dyn_gt) when v(clock)=half rise=3
.meas tran start3_eq find v(xstage.dyn_eq) when v(clock)=half rise=3
.meas tran start3_lt find v(xstage.dyn_lt) when v(clock)=half rise=3
.meas tran start4_gt find v(xstage.dyn_gt) when v(clock)=half rise=4
.meas tran start4_eq find v(xstage.dyn_eq) when v(clock)=half rise=4
.meas tran start4_lt find v(xstage.dyn_lt) when v(clock)=half rise=4
.meas tran start5_gt find v(xstage.dyn_gt) when v(clock)=half rise=5
.meas tran start5_eq find v(xstage.dyn_eq) when v(clock)=half rise=5
.meas tran start5_lt find v(xstage.dyn_lt) when v(clock)=half rise=5
.meas tran start6_gt find v(xstage.dyn_gt) when v(clock)=half rise=6
.meas tran start6_eq find v(xstage.dyn_eq) when v(clock)=half rise=6
.meas tran start6_lt find v(xstage.dyn_lt) when v(clock)=half rise=6
.meas tran start7_gt find v(xstage.dyn_gt) when v(clock)=half rise=7
.meas tran start7_eq find v(xstage.dyn_eq) when v(clock)=half rise=7
.meas tran start7_lt find v(xstage.dyn_lt) when v(clock)=half rise=7
.meas tran start8_gt find v(xstage.dyn_gt) when v(clock)=half rise=8
.meas tran start8_eq find v(xstage.dyn_eq) when v(clock)=half rise=8
.meas tran start8_lt find v(xstage.dyn_lt) when v(clock)=half rise=8
.meas tran start9_gt find v(xstage.dyn_gt) when v(clock)=half rise=9
.meas tran start9_eq find v(xstage.dyn_eq) when v(clock)=half rise=9
.meas tran start9_lt find v(xstage.dyn_lt) when v(clock)=half rise=9
.meas tran start10_gt find v(xstage.dyn_gt) when v(clock)=half rise=10
.meas tran start10_eq find v(xstage.dyn_eq) when v(clock)=half rise=10
.meas tran start10_lt find v(xstage.dyn_lt) when v(clock)=half rise=10

* 1 where every output ends its evaluation on its rail and every dynamic node starts it high
.meas tran cycle1 param='(end1_gt<low)*(end1_eq>high)*(end1_lt<low)'
.meas tran cycle2 param='(end2_gt>high)*(end2_eq<low)*(end2_lt<low)*(start2_gt>high)*(start2_eq>high)*(start2_lt>high)'
.meas tran cycle3 param='(end3_gt<low)*(end3_eq<low)*(end3_lt>high)*(start3_gt>high)*(start3_eq>high)*(start3_lt>high)'
.meas tran cycle4 param='(end4_gt<low)*(end4_eq>high)*(end4_lt<low)*(start4_gt>high)*(start4_eq>high)*(start4_lt>high)'
.meas tran cycle5 param='(end5_gt<low)*(end5_eq<low)*(end5_lt>high)*(start5_gt>high)*(start5_eq>high)*(start5_lt>high)'
.meas tran cycle6 param='(end6_gt>high)*(end6_eq<low)*(end6_lt<low)*(start6_gt>high)*(start6_eq>high)*(start6_lt>high)'
.meas tran cycle7 param='(end7_gt<low)*(end7_eq>high)*(end7_lt<low)*(start7_gt>high)*(start7_eq>high)*(start7_lt>high)'
.meas tran cycle8 param='(end8_gt<low)*(end8_eq>high)*(end8_lt<low)*(start8_gt>high)*(start8_eq>high)*(start8_lt>high)'
.meas tran cycle9 param='(end9_gt>high)*(end9_eq<low)*(end9_lt<low)*(start9_gt>high)*(start9_eq>high)*(start9_lt>high)'
.meas tran cycle10 param='(end10_gt<low)*(end10_eq<low)*(end10_lt>high)*(start10_gt>high)*(start10_eq>high)*(start10_lt>high)'
.meas tran works param='cycle1*cycle2*cycle3*cycle4*cycle5*cycle6*cycle7*cycle8*cycle9*cycle10'

* Evaluate delay of each vector: the clock's rise to each discharged output's rise
.meas tran delay1_eq trig v(clock) val=half rise=1 targ v(out_eq) val=half rise=1
.meas tran delay2_gt trig v(clock) val=half rise=2 targ v(out_gt) val=half rise=1
.meas tran delay3_lt trig v(clock) val=half rise=3 targ v(out_lt) val=half rise=1
.meas tran delay4_eq trig v(clock) val=half rise=4 targ v(out_eq) val=half rise=2
.meas tran delay5_lt trig v(clock) val=half rise=5 targ v(out_lt) val=half rise=2
.meas tran delay6_gt trig v(clock) val=half rise=6 targ v(out_gt) val=half rise=2
.meas tran delay7_eq trig v(clock) val=half rise=7 targ v(out_eq) val=half rise=3
.meas tran delay8_eq trig v(clock) val=half rise=8 targ v(out_eq) val=half rise=4
.meas tran delay9_gt trig v(clock) val=half rise=9 targ v(out_gt) val=half rise=3
.meas tran delay10_lt trig v(clock) val=half rise=10 targ v(out_lt) val=half rise=3
.meas tran delay_ps param='max(max(max(max(max(max(max(max(max(delay1_eq, delay2_gt), delay3_lt), delay4_eq), delay5_lt), delay6_gt), delay7_eq), delay8_eq), delay9_gt), delay10_lt)*1e12'
