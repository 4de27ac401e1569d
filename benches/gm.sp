gm_cell transconductance over the dac range

* supplies and references
vavdd avdd 0 {vdd}
vvcm vcm 0 1.65
ven en 0 {vdd}
venb enb 0 0
vcmi cmi 0 {vdd-0.8}

* differential input around a common mode
vcmin cmin 0 1.65
vdiff dp 0 0
ep inp cmin dp 0 0.5
en_ inn cmin dp 0 -0.5

* outputs held at vcm; their currents are the output currents
voutp outp 0 1.65
voutn outn 0 1.65

* quarter of ib, as one dac output delivers it
iib 0 ib 1.45u

xdut inp inn outp outn ib cmi vcm en enb avdd 0 gm_cell

.control
set num_threads=1
let ped = 0.725e-6
let ncode = 32
let logib = vector(ncode)
let loggm = vector(ncode)
let gnom = 0
let code = 0
while code < ncode
  let iq = ped*(1 + code*2.5/31)
  alter iib dc = $&iq
  dc vdiff -0.01 0.01 0.01
  let gcell = ((i(voutp)[2] - i(voutn)[2]) - (i(voutp)[0] - i(voutn)[0]))/0.02
  let logib[code] = ln(4*iq)
  let loggm[code] = ln(gcell)
  if code = 12
    let gnom = gcell
  end
  destroy all
  let code = code + 1
end

let mx = mean(logib)
let my = mean(loggm)
let slope = mean((logib - mx)*(loggm - my))/mean((logib - mx)*(logib - mx))
print slope
let gm_nominal_us = gnom*1e6
print gm_nominal_us
let gm_code0_us = exp(loggm[0])*1e6
let gm_code31_us = exp(loggm[31])*1e6
print gm_code0_us gm_code31_us

* input common mode 10 mV above vcm at the nominal code
let iq = ped*(1 + 12*2.5/31)
alter iib dc = $&iq
alter vcmin dc = 1.66
dc vdiff -0.01 0.01 0.01
let gshift = ((i(voutp)[2] - i(voutn)[2]) - (i(voutp)[0] - i(voutn)[0]))/0.02
let gm_cm_shift_pct = 100*(gshift/gnom - 1)
print gm_cm_shift_pct
.endc
.end
