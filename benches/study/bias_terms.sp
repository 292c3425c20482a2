currents and voltages of the replica bias loop in both modes
* ------------------------------------------------------------------------------
* bias_terms.sp    bias loop operating point, branch by branch
* ------------------------------------------------------------------------------
* The driver, its baluns and its reference source are those of benches/iq.sp.
* diorite/study/bias_terms.py adds the schematic and second_stage, and reads
* the values printed here. Transistor currents are the kit's ids of each
* instance. Each resistor array's current is read from its first unit, which
* carries exactly 1/n of it because the study runs without mismatch. The
* reference current is read through a zero-volt source in the iref feed.
* Values are printed rather than echoed, because echo keeps 6 digits and the
* comparator's offset is a few hundred uV on a 1.1 V node.

.include build/design/pa_driver.spice
.include benches/lib/driver.lib
.param second_stage=1
.csparam second_stage={second_stage}

Vdd      vdd      0  {vdd}
Vref     ref_supply 0 {vdd}
Ven_main en_main  0  {vdd}
Ven_aux  en_aux   0  0

* driver at DC, fed by the plan's PMOS-mirror reference source
Rsource  source   0  50
Xinput   source   in_p in_n input_network
Xref     ref_supply reference_out reference_source
Vinput   reference_out iref 0
Xdut     in_p in_n dut_out_p dut_out_n iref en_main en_aux vdd 0 pa_driver
Vdrain_p out_p    dut_out_p 0
Vdrain_n out_n    dut_out_n 0
Xoutput  out_p out_n vdd load output_network
Rload    load     0  50

.control
set num_threads=1
set numdgt=12

* low-power mode
op
let input_lp          = i(vinput)
let cascode_lp        = @n.xdut.xbias.xncascode.nsg13_lv_nmos[ids]
let replica_lp        = @n.xdut.xcore.xmreplica.nsg13_lv_nmos[ids]
let main_p_lp         = @n.xdut.xcore.xmmain_p.nsg13_lv_nmos[ids]
let main_n_lp         = @n.xdut.xcore.xmmain_n.nsg13_lv_nmos[ids]
let branch_gate_lp    = @n.xdut.xbias.xsgate.nsg13_lv_pmos[ids]
let branch_left_lp    = @n.xdut.xbias.xsleft.nsg13_lv_pmos[ids]
let branch_right_lp   = @n.xdut.xbias.xsright.nsg13_lv_pmos[ids]
let sense_drop_lp     = v(vdd) - v(xdut.replica_drain)
let reference_drop_lp = v(vdd) - v(xdut.xbias.reference)
let offset_lp         = v(xdut.replica_drain) - v(xdut.xbias.reference)
let drain_offset_p_lp = v(xdut.replica_drain) - v(out_p)
let drain_offset_n_lp = v(xdut.replica_drain) - v(out_n)
let sense_unit_v_lp   = @n.xdut.xbias.xsense.xr1.nr1[v]
let sense_unit_i_lp   = @n.xdut.xbias.xsense.xr1.nr1[ibody]
let reference_unit_v_lp = @n.xdut.xbias.xreference.xr1.nr1[v]
let reference_unit_i_lp = @n.xdut.xbias.xreference.xr1.nr1[ibody]
print input_lp cascode_lp replica_lp main_p_lp main_n_lp
print branch_gate_lp branch_left_lp branch_right_lp
print sense_drop_lp reference_drop_lp offset_lp drain_offset_p_lp drain_offset_n_lp
print sense_unit_v_lp sense_unit_i_lp reference_unit_v_lp reference_unit_i_lp
if second_stage > 0
  let branch_second_lp = @n.xdut.xbias.xssecond.nsg13_lv_pmos[ids]
  print branch_second_lp
end

* high-power mode
let supply = v(vdd)
alter ven_aux dc = supply
op
let input_hp          = i(vinput)
let cascode_hp        = @n.xdut.xbias.xncascode.nsg13_lv_nmos[ids]
let replica_hp        = @n.xdut.xcore.xmreplica.nsg13_lv_nmos[ids]
let main_p_hp         = @n.xdut.xcore.xmmain_p.nsg13_lv_nmos[ids]
let main_n_hp         = @n.xdut.xcore.xmmain_n.nsg13_lv_nmos[ids]
let branch_gate_hp    = @n.xdut.xbias.xsgate.nsg13_lv_pmos[ids]
let branch_left_hp    = @n.xdut.xbias.xsleft.nsg13_lv_pmos[ids]
let branch_right_hp   = @n.xdut.xbias.xsright.nsg13_lv_pmos[ids]
let sense_drop_hp     = v(vdd) - v(xdut.replica_drain)
let reference_drop_hp = v(vdd) - v(xdut.xbias.reference)
let offset_hp         = v(xdut.replica_drain) - v(xdut.xbias.reference)
let drain_offset_p_hp = v(xdut.replica_drain) - v(out_p)
let drain_offset_n_hp = v(xdut.replica_drain) - v(out_n)
let sense_unit_v_hp   = @n.xdut.xbias.xsense.xr1.nr1[v]
let sense_unit_i_hp   = @n.xdut.xbias.xsense.xr1.nr1[ibody]
let reference_unit_v_hp = @n.xdut.xbias.xreference.xr1.nr1[v]
let reference_unit_i_hp = @n.xdut.xbias.xreference.xr1.nr1[ibody]
print input_hp cascode_hp replica_hp main_p_hp main_n_hp
print branch_gate_hp branch_left_hp branch_right_hp
print sense_drop_hp reference_drop_hp offset_hp drain_offset_p_hp drain_offset_n_hp
print sense_unit_v_hp sense_unit_i_hp reference_unit_v_hp reference_unit_i_hp
if second_stage > 0
  let branch_second_hp = @n.xdut.xbias.xssecond.nsg13_lv_pmos[ids]
  print branch_second_hp
end
.endc
.end
