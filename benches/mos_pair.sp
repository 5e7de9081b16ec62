mos_pair: input offset voltage of each MOS differential pair

* Each pair takes a 10 uA tail, and both drains sit on one source through
* ammeters. GB stays at the common mode and GA follows it at the swept
* difference, so the difference at which the drain currents cross is the
* input offset. The sweep covers +-30 mV in 50 uV steps, about ten sigma of
* the smallest pair; a pair that does not cross inside it stops the run.
* A sweep rather than a loop that balances the currents, because the loop's
* operating point failed at ss_cold on the extracted cells.
Vdd vdd 0 {vdd}
Vdiff diff 0 0

* NMOS pairs: gates at mid-supply, drains 0.8 V below the supply
Vdrain_n drain_n 0 {vdd-0.8}

Xnpair_a16 tail_npair_a16 da_npair_a16 db_npair_a16 ga_npair_a16 gb_npair_a16 0 npair_a16
Itail_npair_a16 tail_npair_a16 0 10u
Vgb_npair_a16 gb_npair_a16 0 {vdd/2}
Ega_npair_a16 ga_npair_a16 gb_npair_a16 diff 0 1
Vda_npair_a16 drain_n da_npair_a16 0
Vdb_npair_a16 drain_n db_npair_a16 0
Bdelta_npair_a16 delta_npair_a16 0 V = (i(Vda_npair_a16) - i(Vdb_npair_a16)) * 1e6
Bsum_npair_a16 sum_npair_a16 0 V = (i(Vda_npair_a16) + i(Vdb_npair_a16)) * 1e6

Xnpair_a64 tail_npair_a64 da_npair_a64 db_npair_a64 ga_npair_a64 gb_npair_a64 0 npair_a64
Itail_npair_a64 tail_npair_a64 0 10u
Vgb_npair_a64 gb_npair_a64 0 {vdd/2}
Ega_npair_a64 ga_npair_a64 gb_npair_a64 diff 0 1
Vda_npair_a64 drain_n da_npair_a64 0
Vdb_npair_a64 drain_n db_npair_a64 0
Bdelta_npair_a64 delta_npair_a64 0 V = (i(Vda_npair_a64) - i(Vdb_npair_a64)) * 1e6
Bsum_npair_a64 sum_npair_a64 0 V = (i(Vda_npair_a64) + i(Vdb_npair_a64)) * 1e6

Xnpair_a128 tail_npair_a128 da_npair_a128 db_npair_a128 ga_npair_a128 gb_npair_a128 0 npair_a128
Itail_npair_a128 tail_npair_a128 0 10u
Vgb_npair_a128 gb_npair_a128 0 {vdd/2}
Ega_npair_a128 ga_npair_a128 gb_npair_a128 diff 0 1
Vda_npair_a128 drain_n da_npair_a128 0
Vdb_npair_a128 drain_n db_npair_a128 0
Bdelta_npair_a128 delta_npair_a128 0 V = (i(Vda_npair_a128) - i(Vdb_npair_a128)) * 1e6
Bsum_npair_a128 sum_npair_a128 0 V = (i(Vda_npair_a128) + i(Vdb_npair_a128)) * 1e6

* PMOS pairs: gates at 0.6 V, inside the reference's input range of 0.48 to
* 0.72 V, drains at 0.3 V
Vdrain_p drain_p 0 0.3

Xppair_a16 tail_ppair_a16 da_ppair_a16 db_ppair_a16 ga_ppair_a16 gb_ppair_a16 vdd ppair_a16
Itail_ppair_a16 vdd tail_ppair_a16 10u
Vgb_ppair_a16 gb_ppair_a16 0 0.6
Ega_ppair_a16 ga_ppair_a16 gb_ppair_a16 diff 0 1
Vda_ppair_a16 da_ppair_a16 drain_p 0
Vdb_ppair_a16 db_ppair_a16 drain_p 0
Bdelta_ppair_a16 delta_ppair_a16 0 V = (i(Vda_ppair_a16) - i(Vdb_ppair_a16)) * 1e6
Bsum_ppair_a16 sum_ppair_a16 0 V = (i(Vda_ppair_a16) + i(Vdb_ppair_a16)) * 1e6

Xppair_a64 tail_ppair_a64 da_ppair_a64 db_ppair_a64 ga_ppair_a64 gb_ppair_a64 vdd ppair_a64
Itail_ppair_a64 vdd tail_ppair_a64 10u
Vgb_ppair_a64 gb_ppair_a64 0 0.6
Ega_ppair_a64 ga_ppair_a64 gb_ppair_a64 diff 0 1
Vda_ppair_a64 da_ppair_a64 drain_p 0
Vdb_ppair_a64 db_ppair_a64 drain_p 0
Bdelta_ppair_a64 delta_ppair_a64 0 V = (i(Vda_ppair_a64) - i(Vdb_ppair_a64)) * 1e6
Bsum_ppair_a64 sum_ppair_a64 0 V = (i(Vda_ppair_a64) + i(Vdb_ppair_a64)) * 1e6

Xppair_a252 tail_ppair_a252 da_ppair_a252 db_ppair_a252 ga_ppair_a252 gb_ppair_a252 vdd ppair_a252
Itail_ppair_a252 vdd tail_ppair_a252 10u
Vgb_ppair_a252 gb_ppair_a252 0 0.6
Ega_ppair_a252 ga_ppair_a252 gb_ppair_a252 diff 0 1
Vda_ppair_a252 da_ppair_a252 drain_p 0
Vdb_ppair_a252 db_ppair_a252 drain_p 0
Bdelta_ppair_a252 delta_ppair_a252 0 V = (i(Vda_ppair_a252) - i(Vdb_ppair_a252)) * 1e6
Bsum_ppair_a252 sum_ppair_a252 0 V = (i(Vda_ppair_a252) + i(Vdb_ppair_a252)) * 1e6

.control
dc vdiff -30m 30m 50u

* Find each crossing, then check that the drains carry the tail there
foreach cell npair_a16 npair_a64 npair_a128 ppair_a16 ppair_a64 ppair_a252
  let crossing_$cell = 1
  let total_$cell = 0
  meas dc crossing_$cell when v(delta_$cell)=0
  meas dc total_$cell find v(sum_$cell) when v(delta_$cell)=0
  let offset = crossing_$cell * 1000
  let tail_error = abs(total_$cell / 10 - 1)
  if abs(offset) gt 30
    echo "error: $cell drain currents do not cross within 30 mV"
    quit 1
  end
  if tail_error gt 0.01
    echo "error: $cell drains carry $&total_$cell uA of the 10 uA tail"
    quit 1
  end
  let cm = v(gb_$cell)[0] + crossing_$cell / 2
  echo "{$cell}_offset_mv = $&offset"
  echo "{$cell}_cm_v = $&cm"
end
.endc
.end
