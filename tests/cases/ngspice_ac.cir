RC low-pass written by wrdata, for the reader's test
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin 3 1g 3g
let gain = 2*v(b)/v(a)
wrdata ngspice_ac.txt gain v(b)
.endc
.end
