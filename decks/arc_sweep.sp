* farad-window arc sweep: $cell at corner $corner
* Generated from decks/arc_sweep.sp by farad-window characterise; one copy per cell and corner.
* Each arc has two copies of the cell, one whose input rises and one whose input falls, both
* from their DC state at t0 along a straight ramp over tramp (20-80% in 0.6 tramp). Every other
* input is held at vdd.

.lib "$models" $process
.include "$netlist"
.temp $temp
.option reltol=1e-4

.param vdd=$vdd tramp=1e-10 t0=1e-10 cload=1e-15
Vdd vdd 0 {vdd}
$duts
.control
set filetype=binary
set num_threads=1
$points
quit
.endc
.end
