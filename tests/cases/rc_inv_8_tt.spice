* Second simulation of burnish__inv_8 at tt, 0.05 ns input slew and 0.02 pF
.include models.spice
.include cell.spice
.temp 25
vdd vdd 0 1.8

* A 0.05 ns edge from 20% to 80% takes 0.08333 ns from 0 to 100%
vin a 0 PWL(0 0 1n 0 1.08333n 1.8 4n 1.8 4.08333n 0)
x1 a 0 0 vdd vdd y burnish__inv_8
cl y 0 0.02p

.tran 1p 7n 0 5p
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
