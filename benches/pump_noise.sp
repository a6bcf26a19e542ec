* pump_noise: output current noise of the drawn core with UP and DN on at VDD/2

vdd vdd 0 dc {vdd} ac 1

* 10 uA reference from a PMOS mirror
iref_bench irefd 0 10u
xirefd irefd irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xirefo iref irefd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch and code inputs through kit inverters, UP and DN on, mid-scale code, CAL low
vupb_in upb_in 0 {vdd}
vup_in up_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
vcal_in cal_in 0 {vdd}
xiupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xiup up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xidn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xidnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4
xical cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__inv_4
xit0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_4
xit1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_4
xit2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_4
xit3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_4

* core with OUT held at VDD/2; hsense reads the current into the source as 1 V per A
xcore iref upb dn up dnb cal trim0 trim1 trim2 trim3 offset0 offset1 out vdd 0 ledtrim_core
vout out 0 {vdd/2}
hsense sense 0 vout 1

* lone poly resistor of the kind in VHALF and the loop filter, 50 kohm nominal, to show that it makes noise;
* a copy on 1 V gives its resistance and a B source the temperature
vres res_top 0 dc 0 ac 1
xres res_top res_node 0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
rload res_node 0 1e9
vres_dc res_dc 0 1
xres_dc res_dc 0 0 sky130_fd_pr__res_high_po_0p35 L=49.3 mult=1 m=1
btemperature celsius 0 v = temper

* offset off
xioff0 vdd 0 0 vdd vdd offset0 sky130_fd_sc_hd__inv_4
xioff1 vdd 0 0 vdd vdd offset1 sky130_fd_sc_hd__inv_4

.control
set num_threads=1

* results kept across analyses
let failures = 0
let temperature = 0

* resistor alone: its open-circuit noise against 4kTR at the corner's temperature
noise v(res_node) vres dec 10 1k 10k
setplot previous
let density = 0
if length(onoise_spectrum) = 11
  let density = onoise_spectrum[0]
end
set resistor_density = "$&density"
op
let resistance = 1 / abs(i(vres_dc))
let kelvin = v(celsius) + 273.15
let ratio = $resistor_density / sqrt(4 * 1.380649e-23 * kelvin * resistance)
let resistance_kohm = resistance / 1e3
let density_nv = $resistor_density * 1e9
echo "resistor_kohm = $&resistance_kohm"
echo "resistor_noise_nv = $&density_nv"
echo "resistor_noise_ratio = $&ratio"
if abs(ratio - 1) > 0.1
  let failures = failures + 1
end
destroy all

* pump output current noise from 1 kHz to 10 MHz, ten points a decade
noise v(sense) vdd dec 10 1k 10meg
setplot previous
if length(onoise_spectrum) = 41
  let noise_density = onoise_spectrum * 1e12
  let noise_1k_pa = noise_density[0]
  let noise_10k_pa = noise_density[10]
  let noise_100k_pa = noise_density[20]
  let noise_1meg_pa = noise_density[30]
  let noise_10meg_pa = noise_density[40]
  echo "noise_1k_pa = $&noise_1k_pa"
  echo "noise_10k_pa = $&noise_10k_pa"
  echo "noise_100k_pa = $&noise_100k_pa"
  echo "noise_1meg_pa = $&noise_1meg_pa"
  echo "noise_10meg_pa = $&noise_10meg_pa"
  wrdata noise_density.txt noise_density
else
  let failures = failures + 1
end

* report, or fail the run
if failures = 0
  echo "done = 1"
else
  echo "error = $&failures"
end
.endc
.end
