* four inverters of the built-in BSIM4, long enough to see ngspice's threads
.model n nmos level=54 version=4.8
.model p pmos level=54 version=4.8
vsup sup 0 1.8
vin in 0 PULSE(0 1.8 0 10p 10p 1n 2n)
.subckt inverter a y sup
mp y a sup sup p L=0.15u W=1u
mn y a 0 0 n L=0.15u W=0.5u
.ends
x1 in n1 sup inverter
x2 n1 n2 sup inverter
x3 n2 n3 sup inverter
x4 n3 n4 sup inverter
.control
tran 1p 40n
echo "threads set to $num_threads"
.endc
.end
