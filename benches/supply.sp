* tsense supply shift, whole analog circuit at 1.08 V, 1.20 V and 1.32 V
.include $ROOT/benches/frame.inc

Vsupply supply 0 {vdd}

.csparam vdd_level={vdd}

.control
* reltol 1e-3 with a 100 ps maximum step keeps X within 0.01% of a tight run (make tolerance)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat)
echo "runs 3" > supply.values
let run = 0
foreach level 1.08 1.20 1.32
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
