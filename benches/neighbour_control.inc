* Run and table of the neighbour decks, for scripts/threshold_figures.tcl
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save taph tapl outp outn sample hitp hitn
run
let vin = v(taph) - v(tapl)
let vout = v(outp) - v(outn)
let sample = v(sample)
let hitp = v(hitp)
let hitn = v(hitn)
wrdata th.dat vin vout sample hitp hitn
.endc
