* Second simulation of sky130_fd_sc_hd__inv_2 at tt, 0.05 ns input slew
.include models.spice
.include cell.spice
.temp 25
vdd vdd 0 1.8
vcap vddcap 0 1.8

* A 0.05 ns edge from 20% to 80% takes 0.08333 ns from 0 to 100%
vin a 0 PWL(0 0 1n 0 1.08333n 1.8 6n 1.8 6.08333n 0)
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
cl y 0 0.02p

* The input charge with a light load
vincap acap 0 PWL(0 0 1n 0 1.08333n 1.8 6n 1.8 6.08333n 0)
x2 acap 0 0 vddcap vddcap ycap sky130_fd_sc_hd__inv_2
clcap ycap 0 0.0005p

.tran 1p 11n 0 5p
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.meas tran supply_charge_falling integ i(vdd) from=0.5n to=5.5n
.meas tran supply_charge_rising integ i(vdd) from=5.5n to=11n
.meas tran input_charge_rising integ i(vincap) from=0.5n to=5.5n
.meas tran input_charge_falling integ i(vincap) from=5.5n to=11n
.end
