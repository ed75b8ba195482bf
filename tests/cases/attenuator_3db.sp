IKAL test case, matched 3 dB pi attenuator
* ==============================================================================
*  attenuator_3db.sp  --  matched 3 dB pi attenuator for noise figure
* ==============================================================================
*
* Run with -D tcase=<temperature in C> -D outfile=<wrdata path>. The pi values
* give a loss of exactly 2 (3.01 dB) between 50 ohm ports. The source and load
* resistors are noiseless, so all output noise comes from the attenuator.

* .noise fails with the default KLU solver on this ngspice build, so sparse is set.
.options sparse

vsrc  in   0    dc 0 ac 1
rsrc  in   a    50              noisy=0
rsh1  a    0    291.4213562
rser  a    b    17.67766953
rsh2  b    0    291.4213562
rload b    0    50              noisy=0

.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
option temp = $tcase

noise v(b) vsrc lin 91 1e9 10e9
ac lin 91 1e9 10e9
let h = v(b) / v(in)

* The ac plot name depends on the runs before it, so it is kept in a variable.
set acplot = $curplot
setplot noise1
let h = {$acplot}.h
wrdata $outfile onoise_spectrum h
quit
.endc

.end
