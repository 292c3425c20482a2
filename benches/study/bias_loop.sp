return ratio of the replica bias loop in both modes
* ------------------------------------------------------------------------------
* bias_loop.sp    Tian probe across the replica drain
* ------------------------------------------------------------------------------
* The driver, its baluns and its reference source are those of benches/iq.sp.
* diorite/study/bias_loop.py adds its own copy of the driver schematic, in
* which the replica drain is split between Xcore and Xbias. The copy holds the
* probe, a zero-volt source Vprobe from the core side to the bias side and a
* current source Iprobe into the core side. Each mode runs twice, first with
* the voltage injection and then with the current injection, and both
* responses are written for the study to combine.
* The modes are switched with alter, and supply is taken from the corner's
* vdd by .csparam, because v(vdd) is an AC vector after an ac run.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib
.csparam supply={vdd}

Vdd      vdd      0  {vdd}
Vref     ref_supply 0 {vdd}
Ven_main en_main  0  {vdd}
Ven_aux  en_aux   0  0

* driver, fed by the plan's PMOS-mirror reference source
Rsource  source   0  50
Xinput   source   in_p in_n input_network
Xref     ref_supply iref reference_source
Xdut     in_p in_n dut_out_p dut_out_n iref en_main en_aux vdd 0 pa_driver
Vdrain_p out_p    dut_out_p 0
Vdrain_n out_n    dut_out_n 0
Xoutput  out_p out_n vdd load output_network
Rload    load     0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* low-power mode
alter @v.xdut.vprobe[acmag] = 1
alter @i.xdut.iprobe[acmag] = 0
ac dec 40 1k 10G
wrdata lp_voltage.txt v(xdut.replica_drain) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 40 1k 10G
wrdata lp_current.txt v(xdut.replica_drain) i(v.xdut.vprobe)

* high-power mode
alter ven_aux dc = supply
alter @v.xdut.vprobe[acmag] = 1
alter @i.xdut.iprobe[acmag] = 0
ac dec 40 1k 10G
wrdata hp_voltage.txt v(xdut.replica_drain) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 40 1k 10G
wrdata hp_current.txt v(xdut.replica_drain) i(v.xdut.vprobe)
.endc
.end
