coherent large-signal power sweep of the driver in high-power mode
* ------------------------------------------------------------------------------
* large.sp    power sweep read with fourier and written for an FFT
* ------------------------------------------------------------------------------
* Each point runs a whole number of periods at a fixed step and keeps the last
* two. fourier reads the last period here, and diorite/measure/large.py reads
* the same period again with numpy. Keeping exactly one period would leave
* fourier a span a rounding error short of its wavelength. The short sweep runs in CI; --at long_form=1 runs the long
* one for the datasheet.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib

.param pin_dbm=-30
.param kick=0
.param long_form=0
.param periods=10
.param source_amplitude={sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))}
.csparam f0={f0}
.csparam periods={periods}
.csparam long_form={long_form}

Vdd      vdd     0  {vdd}
Vref     ref_supply 0 {vdd}
Ven_main en_main 0  {vdd}
Ven_aux  en_aux  0  {vdd}
Vsource  drive   0  dc 0 sin(0 {source_amplitude} {f0})
Rsource  drive   source 50
Xinput   source  in_p in_n  input_network
Xref     ref_supply iref reference_source
Xdut     in_p in_n out_p out_n iref en_main en_aux vdd 0 pa_driver
Xoutput  out_p out_n vdd load  output_network
Rload    load    0  50

* common-mode kick, 4 mA into the drains at 0.2 ns
Ikick_dp 0 out_p       pulse(0 {4m * kick} 0.2n 20p 20p 100p 1)
Ikick_dn 0 out_n       pulse(0 {4m * kick} 0.2n 20p 20p 100p 1)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Points are available source power in dBm, ascending, and the post script
* checks that they span 20 dB below input compression to 3 dB past it.
set powers = ( -32 -27 -22 -12 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4 6 )
if long_form > 0
  set powers = ( -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -9 -8 -7 -6 -5.5 -5 -4.5 -4 -3.5 -3 -2.5 -2 -1.5 -1 -0.5 0 0.5 1 1.5 2 2.5 3 3.5 4 5 6 7 8 )
end

let period = 1 / f0
let step = period / 128
let stop = periods * period
let start = stop - 2 * period
let kick_stop = 30 * period
let kick_start = 12 * period

* ------------------------------------------------------------------------------
* Common-mode kick
* ------------------------------------------------------------------------------
* The lowest point first runs 30 periods with the kick, and the drains'
* common mode from period 12 on shows whether the kick decays.
alterparam pin_dbm = $powers[1]
alterparam kick = 1
reset
tran $&step $&kick_stop $&kick_start $&step
linearize v(out_p) v(out_n)
wrdata kick.txt v(out_p) v(out_n)
alterparam kick = 0

foreach power $powers
  alterparam pin_dbm = $power
  reset
  tran $&step $&stop $&start $&step
  fourier $&f0 v(load) i(Vdd) > four_{$power}.txt
  linearize v(load) i(Vdd) v(out_p) v(out_n) v(xdut.gate_main_p) v(xdut.gate_aux_p) v(xdut.rail_main) v(xdut.replica_drain)
  wrdata wave_{$power}.txt v(load) i(Vdd) v(out_p) v(out_n) v(xdut.gate_main_p) v(xdut.gate_aux_p) v(xdut.rail_main) v(xdut.replica_drain)
end
.endc
.end
