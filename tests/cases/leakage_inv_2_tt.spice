* Leakage of burnish__inv_2 at tt from its supply, with A high and A low
.include models.spice
.include cell.spice
.temp 25
vdd vdd 0 1.8
vin a 0 1.8
x1 a 0 0 vdd vdd y burnish__inv_2

.control
op
let high = -i(vdd) * 1.8
echo "leakage_high = $&high"
alter vin dc=0
op
let low = -i(vdd) * 1.8
echo "leakage_low = $&low"
.endc
.end
