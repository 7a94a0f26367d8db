* olmeas known-answer fixture: written by ngspice -b ngspice_small.cir
* dco: 1 GHz, 30% duty (mid-rise 10 ps, mid-fall 310 ps); div: 250 MHz
* (every 4th dco period, delayed 100 ps); ref: 50 MHz square.
Vd dco 0 PULSE(0 1.8 0 20p 20p 280p 1n)
Rd dco 0 10k
Vv div 0 PULSE(0 1.8 100p 20p 20p 1.98n 4n)
Rv div 0 10k
Vr ref 0 PULSE(0 1.8 0 100p 100p 9.9n 20n)
Rr ref 0 10k
.control
set wr_singlescale
set wr_vecnames
tran 20p 24n
wrdata ngspice_small.txt v(dco) div v(ref)
.endc
.end
