* farad-window load pins: $cell at corner $corner
* Generated from decks/bitcell_load.sp by farad-window characterise; one copy of the cell per pin and stored state.

.lib "$models" $process
.temp $temp
.option reltol=1e-5

.param vdd=$vdd vbias=0
Vdd vdd 0 {vdd}

$subckts

$copies
.control
set filetype=binary
set num_threads=1
$analyses
quit
.endc
.end
