gm_cell at the dac's currents: transfer curve, excess phase and output noise
.csparam vdd={vdd}

* current_0 to current_31 come from the dac run, vcm_v from the ladder run
vavdd avdd 0 {vdd}
vvcm vcm 0 {vcm_v}
ven en 0 {vdd}
venb enb 0 0
vcmi cmi 0 {vdd-0.8}

* differential input around the common mode
vdiff dp 0 0 ac 1
ep inp vcm dp 0 0.5
en_ inn vcm dp 0 -0.5

* outputs held at vcm, their current difference as a voltage
voutp outp 0 {vcm_v}
voutn outn 0 {vcm_v}
hp sense_p 0 voutp 1
hn sense sense_p voutn -1

iib 0 ib 1u
xdut inp inn outp outn ib cmi vcm en enb avdd 0 gm_cell

.control
set num_threads=1
set wr_singlescale

* the default solver, since klu breaks .noise
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let current = current_$code
  alter iib dc = $&current
  dc vdiff -0.5 0.5 0.025
  wrdata gm_curve_{$code}.txt v(sense)
  ac lin 1 100k 100k
  wrdata gm_phase_{$code}.txt v(sense)
  noise v(sense) vdiff dec 10 1 100k
  setplot previous
  wrdata gm_noise_{$code}.txt onoise_spectrum
  destroy all
end
.endc
.end
