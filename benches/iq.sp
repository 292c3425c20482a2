quiescent current of the main pair in both modes
* ------------------------------------------------------------------------------
* iq.sp    main-pair quiescent current through the drain feeds
* ------------------------------------------------------------------------------
* Devices are renumbered after extraction, so the current is read through
* zero-volt sources in the drain feeds. In high-power mode the auxiliary pair
* shares those feeds, so a third .op drives en_main low and en_aux high, which
* pulls the main rail to vss and keeps the auxiliary rail, and its drain
* current (the auxiliary pair's alone) is taken from the high-power reading.
* The modes are switched with alter, because reset would load the extracted
* driver again for each .op. diorite/measure/iq.py reads the values written
* here.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib
.param probe_devices=0
.csparam probe_devices={probe_devices}

Vdd      vdd      0  {vdd}
Vref     ref_supply 0 {vdd}
Ven_main en_main  0  {vdd}
Ven_aux  en_aux   0  0

* driver at DC, fed by the plan's PMOS-mirror reference source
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

* low-power mode
op
echo "drain_p_lp $&i(vdrain_p)" > iq_values.txt
echo "drain_n_lp $&i(vdrain_n)" >> iq_values.txt
echo "replica_drain_lp $&v(xdut.replica_drain)" >> iq_values.txt
echo "pair_drain_lp $&v(out_p)" >> iq_values.txt
if probe_devices > 0
  echo "device_p_lp $&@n.xdut.xcore.xmmain_p.nsg13_lv_nmos[ids]" >> iq_values.txt
end

* high-power mode
let supply = v(vdd)
alter ven_aux dc = supply
op
echo "drain_p_hp $&i(vdrain_p)" >> iq_values.txt
echo "drain_n_hp $&i(vdrain_n)" >> iq_values.txt
echo "replica_drain_hp $&v(xdut.replica_drain)" >> iq_values.txt
echo "pair_drain_hp $&v(out_p)" >> iq_values.txt
if probe_devices > 0
  echo "device_p_hp $&@n.xdut.xcore.xmmain_p.nsg13_lv_nmos[ids]" >> iq_values.txt
end

* auxiliary pair alone, main enable low
alter ven_main dc = 0
op
echo "drain_p_aux $&i(vdrain_p)" >> iq_values.txt
echo "drain_n_aux $&i(vdrain_n)" >> iq_values.txt
.endc
.end
