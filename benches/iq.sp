quiescent current of the main pair in both modes
* ------------------------------------------------------------------------------
* iq.sp    main-pair quiescent current through the drain feeds
* ------------------------------------------------------------------------------
* Devices are renumbered after extraction, so the current is read through
* zero-volt sources in the drain feeds. In high-power mode the auxiliary pair
* shares those feeds, so a third .op keeps the high-power bias with the main
* gates cut from their rail, and its drain current (the auxiliary pair's
* alone) is taken from the high-power reading. diorite/measure/iq.py reads
* the values written here.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib
.param enable_aux=0 main_link=1m probe_devices=0
.csparam probe_devices={probe_devices}

Vdd      vdd      0  {vdd}
Ven_main en_main  0  {vdd}
Ven_aux  en_aux   0  {vdd * enable_aux}

* reference source, a PMOS mirror from vdd
Ireference reference_in 0 50u
XPref_in   reference_in reference_in vdd vdd sg13_lv_pmos w=128u l=4u ng=8
XPref_out  iref         reference_in vdd vdd sg13_lv_pmos w=128u l=4u ng=8

* driver at DC
Rsource  source   0  50
Xinput   source   in_p in_n input_network
Xgates   in_p in_n gate_main_p gate_main_n gate_aux_p gate_aux_n out_p out_n rail_gates rail_aux gate_network
Rlink    rail_main rail_gates {main_link}
Rcut     rail_gates 0 1g
Xbias    iref en_main en_aux rail_main rail_aux replica_drain vdd 0 pa_bias
Xdut     dut_out_p dut_out_n gate_main_p gate_main_n gate_aux_p gate_aux_n rail_main replica_drain 0 pa_core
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
echo "replica_drain_lp $&v(replica_drain)" >> iq_values.txt
echo "pair_drain_lp $&v(out_p)" >> iq_values.txt
if probe_devices > 0
  echo "device_p_lp $&@n.xdut.xmmain_p.nsg13_lv_nmos[ids]" >> iq_values.txt
end

* high-power mode
alterparam enable_aux=1
reset
op
echo "drain_p_hp $&i(vdrain_p)" >> iq_values.txt
echo "drain_n_hp $&i(vdrain_n)" >> iq_values.txt
echo "replica_drain_hp $&v(replica_drain)" >> iq_values.txt
echo "pair_drain_hp $&v(out_p)" >> iq_values.txt
if probe_devices > 0
  echo "device_p_hp $&@n.xdut.xmmain_p.nsg13_lv_nmos[ids]" >> iq_values.txt
end

* high-power bias, main gates cut
alterparam main_link=1e12
reset
op
echo "drain_p_aux $&i(vdrain_p)" >> iq_values.txt
echo "drain_n_aux $&i(vdrain_n)" >> iq_values.txt
.endc
.end
