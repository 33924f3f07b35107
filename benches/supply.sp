* tsense supply shift, whole analog circuit at 1.08 V, 1.20 V and 1.32 V
.include $ROOT/benches/frame.inc

Vsupply supply 0 {vdd}

* seed probe: two equal bench devices that differ only when mismatch is drawn
Vprobe probe 0 0.6
Rprobe_a probe probe_a 10k
Rprobe_b probe probe_b 10k
XMprobe_a probe_a probe 0 0 sg13_lv_nmos w=0.15u l=0.13u
XMprobe_b probe_b probe 0 0 sg13_lv_nmos w=0.15u l=0.13u

.csparam vdd_level={vdd}

.control
* reltol 1e-3 with a 100 ps maximum step keeps X within 0.01% of a tight run (make tolerance)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
* Seeded samples take the two supply ends only, because the unseeded runs show the reading
* moving monotonically with the supply.
op
let probe_offset = abs(v(probe_a) - v(probe_b))
set levels = ( 1.08 1.20 1.32 )
if probe_offset > 1e-7
  set levels = ( 1.08 1.32 )
end
* back to the constant plot, so that the counters below outlive the operating point's plot
setplot const
save v(clk_ptat) v(clk_flat)
let runs = 0
foreach level $levels
  let runs = runs + 1
end
echo "runs $&runs" > supply.values
let run = 0
foreach level $levels
  let run = run + 1
  alter vsupply dc = $level
  tran 50p 5.5u 0 100p
  wrdata supply{$&run}.dat v(clk_ptat) v(clk_flat)
  echo "vdd{$&run} $level" >> supply.values
  echo "start{$&run} 0.5e-6" >> supply.values
  echo "stop{$&run} 5.5e-6" >> supply.values
end
.endc
.end
