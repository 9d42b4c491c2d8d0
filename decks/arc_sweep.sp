* farad-window arc sweep: $cell at corner $corner
* Generated from decks/arc_sweep.sp by farad-window characterise; one copy per cell and corner.
* Each arc's input is a straight ramp, 0 to vdd over tramp (20-80% in 0.6 tramp), rising at t0
* and falling at t1, into its own copy of the cell with every other input held at vdd.

.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4

.param vdd=$vdd tramp=1e-10 t0=1e-10 t1=2e-9 cload=1e-15
Vdd vdd 0 {vdd}
$duts
.control
set filetype=binary
set num_threads=1
$points
quit
.endc
.end
