lpf pole with 2 pF loads
xf inp inn outp outn 0 lpf
vin inp inn dc 0 ac 1
rcm inn 0 1g
cl1 outp 0 2p
cl2 outn 0 2p
c9 outp outn 9p
.control
set num_threads=1
ac dec 50 100 1meg
let gdb = db(v(outp)-v(outn))
meas ac f3db when gdb=-3.0103
print f3db
.endc
.end
