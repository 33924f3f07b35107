tsense bias supply rejection of i_ptat and i_flat

.include $ROOT/circuits/tsense.spice
.include $ROOT/benches/bias_rings.inc

* supply, with an AC term for the 10 MHz figures
Vsupply supply 0 dc {vdd} ac 1

* holds for the start of each transient
* The rails are held while the rings start, and the control section moves the holds onto the running
* level before it lets them go, so that the rails need not settle through their own slow time
* constant. The buffers' bias lines are held at pcas until 200 ns, because the buffers' first edges
* otherwise kick pcas by about 8 mV and pcas takes microseconds to return. Each hold is a conductance
* set by its grip. The rails' grip fades out over 130 ns, because a hold that opened at once left the PTAT
* rail a few microvolts off its level at slow, -20 C, which its own time constant then had to remove.
Vhold_ptat hold_ptat 0 0.47
Vhold_flat hold_flat 0 0.47
Vhold_bias hold_bias 0 0.6
Bhold_ptat hold_ptat i_ptat i = v(hold_ptat, i_ptat)*v(grip_rails)
Bhold_flat hold_flat i_flat i = v(hold_flat, i_flat)*v(grip_rails)
Bhold_bias_ptat hold_bias pbias_ptat i = v(hold_bias, pbias_ptat)*v(grip_bias)
Bhold_bias_flat hold_bias pbias_flat i = v(hold_bias, pbias_flat)*v(grip_bias)

* grips in siemens, zero for op and .ac
* 200 uS on a rail is stiff against the ring's own 15 uS to 35 uS and leaves the rail's ripple, which
* is at ten times the ring rate, almost untouched.
Vgrip_rails grip_rails 0 dc 0 pwl(0 200u 490n 200u 620n 0)
Vgrip_bias grip_bias 0 dc 0 pwl(0 10m 200n 10m 201n 0)

* ring kick
* A ring at the operating point sits at its balanced midpoint. One output held low starts it.
.ic v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0

.control
set numdgt = 12

* 10 MHz: small signal about the operating point, holds open, where the rail caps set the impedance
* and the rings' midpoint does not matter
save v(vdd) i(Vmeter_ptat) i(Vmeter_flat)
op
let vdd_dc = v(vdd)
let ptat_dc = i(Vmeter_ptat)
let flat_dc = i(Vmeter_flat)
ac dec 10 1meg 100meg
let ptat_rej = vdb(vdd) - db(i(Vmeter_ptat)) - db(op1.vdd_dc) + db(op1.ptat_dc)
let flat_rej = vdb(vdd) - db(i(Vmeter_flat)) - db(op1.vdd_dc) + db(op1.flat_dc)
meas ac ptat_10mhz_db find ptat_rej at=10meg
meas ac flat_10mhz_db find flat_rej at=10meg

* DC: each supply end as its own transient
* Phases 1 to 3 hold the rails and correct the holds, phase 4 lets the rails go, and phases 5 and 6
* are the two windows. A first run at the low end stops after phase 3 and only finds the rails'
* level, because from a guess 40 mV off the drains follow the large first step through their pi
* filters for a few hundred nanoseconds and keep the rails off their holds. Each phase's means are
* taken over whole ring periods, from its start to the end of the data, with the edges and the
* boundary intervals interpolated, because the rail current is a spike a cycle and a sample more or
* less moves a mean by 0.1%. Only mean currents are taken, so the loose tolerance costs no accuracy
* that the figures need.
option reltol=1e-3
set phase_starts = ( 60n 250n 380n 0 640n 810n )
set phase_ends = ( 200n 330n 460n 620n 810n 980n )
set phase_next = ( 330n 460n 620n 810n )
set levels = ( 1.08 1.08 1.32 )
set ends = ( scout low high )
set phase_counts = ( 3 6 6 )
set guess_ptat = 0.47
set guess_flat = 0.47
set power_ptat = 6
set power_flat = 6
foreach run 1 2 3
  set level = $levels[$run]
  set end = $ends[$run]
  set phases = $phase_counts[$run]

  * 'delete all' below ends the saves with the stops, so each run names its own
  save v(pbias_ptat) v(clk_ptat) v(clk_flat) i(vmeter_ptat) i(vmeter_flat) v(i_ptat) v(i_flat)
  save i(vcopy_ptat) i(vcopy_flat)

  * holds off for the operating point that gives the bias lines' level
  alter vsupply dc = $level
  op
  let bias_level = v(pbias_ptat)
  alter vhold_bias dc = bias_level
  alter vhold_ptat dc = $guess_ptat
  alter vhold_flat dc = $guess_flat

  stop when time > $phase_ends[1]
  tran 50p $phase_ends[$phases] 0 100p
  let half = $level/2
  let power_ptat = $power_ptat
  let power_flat = $power_flat
  foreach phase 1 2 3 4 5 6
    if ($phase ne 4) & ($phase le $phases)
      let n = length(time)
      let index = vector(n)
      let start = $phase_starts[$phase]
      let meter_ptat = i(vmeter_ptat)
      let meter_flat = i(vmeter_flat)
      let copy_ptat = i(vcopy_ptat)
      let copy_flat = i(vcopy_flat)
      let level_ptat = v(i_ptat)
      let level_flat = v(i_flat)
      foreach ring ptat flat

        * first and last rising clock edge of the phase
        let clock = v(clk_$ring)
        let up = (clock[0,n-2] lt half)*(clock[1,n-1] ge half)*(time[0,n-2] ge start)
        let first = vecmin(up*index[0,n-2] + (1 - up)*n)
        let final = vecmax(up*index[0,n-2])
        let share_first = (half - clock[first])/(clock[first+1] - clock[first])
        let share_final = (half - clock[final])/(clock[final+1] - clock[final])
        let edge_first = time[first] + share_first*(time[first+1] - time[first])
        let edge_final = time[final] + share_final*(time[final+1] - time[final])

        * means between the edges
        foreach quantity meter copy level
          let wave = {$quantity}_{$ring}
          let charge = integ(wave)
          let charge_first = charge[first] + (edge_first - time[first])*(wave[first] + (wave[first+1] - wave[first])*share_first/2)
          let charge_final = charge[final] + (edge_final - time[final])*(wave[final] + (wave[final+1] - wave[final])*share_final/2)
          let {$quantity}_mean_{$ring} = (charge_final - charge_first)/(edge_final - edge_first)
        end
      end
    end

    * next hold, a power-law step towards the copy's current
    * The power of the ring current against its rail comes from the first two phases of the first run
    * that step the rail by 1 mV or more, because a smaller step leaves it to the means' noise. The
    * copy's drain current is the target, not what the pi filter passes, because the drain follows
    * each step of the hold through the filter's own 60 ns to 100 ns.
    if $phase le 3
      foreach ring ptat flat
        if $phase eq 2
          let change = ln(level_mean_{$ring}/level_last_{$ring})
          if abs(change) gt 2e-3
            let power_{$ring} = ln(meter_mean_{$ring}/meter_last_{$ring})/change
          end
        end
        let meter_last_{$ring} = meter_mean_{$ring}
        let level_last_{$ring} = level_mean_{$ring}
        let next_{$ring} = level_mean_{$ring}*(copy_mean_{$ring}/meter_mean_{$ring})^(1/power_{$ring})
      end
      alter vhold_ptat dc = next_ptat
      alter vhold_flat dc = next_flat
    end
    if $phase eq 3
      set guess_ptat = "$&next_ptat"
      set guess_flat = "$&next_flat"
      set power_ptat = "$&power_ptat"
      set power_flat = "$&power_flat"
    end

    * windows
    if ($phase eq 5) & ($phase le $phases)
      let {$end}_ptat_copy_a = copy_mean_ptat
      let {$end}_ptat_meter_a = meter_mean_ptat
      let {$end}_flat_copy_a = copy_mean_flat
      let {$end}_flat_meter_a = meter_mean_flat
    end
    if ($phase eq 6) & ($phase le $phases)
      let {$end}_vdd = $level
      let {$end}_ptat_copy_b = copy_mean_ptat
      let {$end}_ptat_meter_b = meter_mean_ptat
      let {$end}_flat_copy_b = copy_mean_flat
      let {$end}_flat_meter_b = meter_mean_flat
      let {$end}_ptat_rail = level_mean_ptat
      let {$end}_flat_rail = level_mean_flat
    end

    delete all
    if $phase lt $phases
      if $phase lt 5
        stop when time > $phase_next[$phase]
      end
      resume
    end
  end

  set means = "{$end}_vdd {$end}_ptat_copy_a {$end}_ptat_copy_b {$end}_ptat_meter_a {$end}_ptat_meter_b {$end}_ptat_rail"
  set means = "$means {$end}_flat_copy_a {$end}_flat_copy_b {$end}_flat_meter_a {$end}_flat_meter_b {$end}_flat_rail"
  if $run eq 2
    print $means > psrr.values
  end
  if $run eq 3
    print $means >> psrr.values
  end
end
.endc
.end
