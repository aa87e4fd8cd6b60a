* MDDE bridge taking up again after a dip of the transducer current
.param vdd=5.0
.param max_step=1u trtol=1 settle=5u vclock={vdd} dip_ip=20u save=0

* cycles of each phase, the short form by default
*
* The whole sequence (full=1) starts settled at 4.6 V just before the flip that
* raises VP, as operate does at 20 kohm, and runs 2 cycles at ip, 10 at dip_ip
* and 12 at ip again. The short form starts where that dip left the bridge
* while the reset did not act at low VRECT_A, at the return of the current.
.param full=0
.param rise_cycles={full > 0 ? 2 : 0}
.param dip_cycles={full > 0 ? 10 : 0}
.param return_cycles={full > 0 ? 12 : 3}

* state at the start
*
* The short form has VRECT at 0.44 V, both terminals just below it, and each
* boot node and gate 1 V above its terminal.
.param vstart={full > 0 ? 4.6 : 0.44}
.param vp_start={full > 0 ? -0.05 : 0.43}
.param vn_start={full > 0 ? 4.65 : 0.43}
.param boot_start={full > 0 ? 4.6 : 1.0}
.param gate_start={full > 0 ? 0 : 1.0}

.include transducer.inc
.include ../cells/mdde_gates.spice
.include ../cells/mdde_bias.spice
.include ../cells/mdde_n.spice
.include ../cells/mdde_p.spice
.include ../cells/flip_driver.spice
.include ../cells/mdde_bridge.spice

* transducer with its dip, inductor with its pad capacitors, and load
.param dip_from={settle + rise_cycles / fp}
.param dip_to={dip_from + dip_cycles / fp}
Xsource vp vn xducer_dip delay={settle} dip_ip={dip_ip} dip_from={dip_from} dip_to={dip_to}
Xinductor lx ly flip_inductor
Clx lx 0 10p
Cly ly 0 10p
Xload vrect load

* bridge with an ammeter on every element rail and on its supply
Xbridge vp vn lx ly vrect_p vrect_n vss_p vss_n 0 vrect_a vss_c clk_a clk_b mdde_bridge
Vam_pp vrect_p vrect 0
Vam_pn vrect_n vrect 0
Vam_np 0 vss_p 0
Vam_nn 0 vss_n 0
Vsupply vrect vrect_a 0
Vclamp vss_c 0 0

* junction devices that extraction leaves out
.include bridge_parasitics.inc

* flip clocks at every zero crossing of Ip, through the clock source's 500 ohm
*
* CLK_A pulses at the crossing after which Ip flows into VP, CLK_B at the other.
* Both clocks start high and fall at once, as the last pulses of the dip end,
* so each driver sees the falling edge that should reset its gate.
Vclk_a_run clk_a_run 0 pulse(0 {vclock} {settle} 20n 20n 45u {1 / fp})
Vclk_b_run clk_b_run 0 pulse(0 {vclock} {settle + 0.5 / fp} 20n 20n 45u {1 / fp})
Bclk_a clk_a_source 0 v = v(clk_a_run) + (time < 20n ? {vclock} * (1 - time / 20n) : 0)
Bclk_b clk_b_source 0 v = v(clk_b_run) + (time < 20n ? {vclock} * (1 - time / 20n) : 0)
Rclk_a clk_a_source clk_a 500
Rclk_b clk_b_source clk_b 500

* start settled, or with each boot node and gate above its terminal
.ic v(vrect)={vstart} v(vp)={vp_start} v(vn)={vn_start}
+ v(xbridge.boot_a)={vp_start + boot_start} v(xbridge.ga)={vp_start + gate_start}
+ v(xbridge.boot_b)={vn_start + boot_start} v(xbridge.gb)={vn_start + gate_start}

.csparam fp={fp}
.csparam settle={settle}
.csparam max_step={max_step}
.csparam trtol={trtol}
.csparam save={save}
.csparam dip_to={dip_to}
.csparam return_cycles={return_cycles}

.control
set num_threads=1
* integrate with gear at 1 us, with a looser voltage tolerance and no node shunt
*
* ngspice writes the sidewall charge of the deep n-well diodes above half their
* sidewall potential with the area junction's coefficient, so the charge steps
* by a few fC where a terminal passes about 0.27 V below ground at 27 C. A
* terminal that settles there, as the floating transducer does at low VRECT,
* moves its node by about 0.1 mV between Newton iterations, and at reltol 1e-4
* the run stops with 'timestep too small'. ngspice's rshunt would put 10 Gohm
* from every node to ground, which the flip driver's set mirror multiplies
* about a hundred times into the switch gate once the boot voltage is below
* about 1 V.
option reltol=1e-3 abstol=1e-10 vntol=3e-4
option trtol=$&trtol
option method=gear

* run through the dip and the cycles after the return
let period = 1 / fp
let back = dip_to
let stop = back + return_cycles * period
tran 0.2u $&stop 0 $&max_step

* read the state at the return
let gate_a = v(xbridge.ga) - v(vp)
let gate_b = v(xbridge.gb) - v(vn)
let boot_a = v(xbridge.boot_a) - v(vp)
let boot_b = v(xbridge.boot_b) - v(vn)
meas tran vrect_back find v(vrect) at=$&back
meas tran vp_back find v(vp) at=$&back
meas tran vn_back find v(vn) at=$&back
meas tran gate_a_back find gate_a at=$&back
meas tran gate_b_back find gate_b at=$&back
meas tran boot_a_back find boot_a at=$&back
meas tran boot_b_back find boot_b at=$&back
echo "vrect_return_v = $&vrect_back"
echo "vp_return_v = $&vp_back"
echo "vn_return_v = $&vn_back"
echo "gate_a_return_v = $&gate_a_back"
echo "gate_b_return_v = $&gate_b_back"
echo "boot_a_return_v = $&boot_a_back"
echo "boot_b_return_v = $&boot_b_back"

* split each rail current into forward and reverse, cycle by cycle after the return
*
* Each reading is first set to a mark that a failed measure leaves in place,
* and a cycle with a mark left prints no figure. Compute each cycle's end as
* stop is computed and compare it as substituted, because the substitution
* keeps six significant digits and tran stops where $&stop prints.
foreach element pp pn np nn
  let fwd_{$element} = (i(vam_{$element}) + abs(i(vam_{$element}))) / 2
  let rev_{$element} = (abs(i(vam_{$element})) - i(vam_{$element})) / 2
end
let reached = time[length(time) - 1]
let missing = 1e30
let last_read = 0
let cycle = 1
while cycle <= return_cycles
  let from = back + (cycle - 1) * period
  let to = back + cycle * period
  let read_now = 0
  if reached >= $&to - 1n
    let readings = vector(9)
    foreach element pp pn np nn
      let qf_{$element} = missing
      let qr_{$element} = missing
      meas tran qf_{$element} integ fwd_{$element} from=$&from to=$&to
      meas tran qr_{$element} integ rev_{$element} from=$&from to=$&to
    end
    let readings[0] = qf_pp
    let readings[1] = qr_pp
    let readings[2] = qf_pn
    let readings[3] = qr_pn
    let readings[4] = qf_np
    let readings[5] = qr_np
    let readings[6] = qf_nn
    let readings[7] = qr_nn
    let vrect_now = missing
    meas tran vrect_now avg v(vrect) from=$&from to=$&to
    let readings[8] = vrect_now
    let read_now = 1
    if vecmax(abs(readings)) >= missing
      let read_now = 2
    end
  end
  if read_now = 1
    let qf = qf_pp + qf_pn + qf_np + qf_nn
    let qr = qr_pp + qr_pn + qr_np + qr_nn
    echo "vrect_cycle_$&cycle = $&vrect_now"
    if qf > 1e-15
      let reverse_now = 100 * qr / qf
      echo "reverse_charge_cycle_$&cycle = $&reverse_now"
    else
      echo "reverse_charge_cycle_$&cycle = not measured, no forward charge flowed"
    end
  end
  if read_now = 2
    echo "vrect_cycle_$&cycle = not measured, a measure of the cycle failed"
    echo "reverse_charge_cycle_$&cycle = not measured, a measure of the cycle failed"
  end
  if read_now = 0
    echo "vrect_cycle_$&cycle = not measured, the run ended at $&reached s"
    echo "reverse_charge_cycle_$&cycle = not measured, the run ended at $&reached s"
  end
  let last_read = read_now
  let cycle = cycle + 1
end

* print the last cycle after the return
if last_read = 1
  let qf_uc = qf * 1e6
  let qr_uc = qr * 1e6
  echo "forward_charge_uc = $&qf_uc"
  echo "reverse_charge_uc = $&qr_uc"
  echo "vrect_v = $&vrect_now"
  if qf > 1e-15
    echo "reverse_charge_pct = $&reverse_now"
  else
    echo "reverse_charge_pct = not measured, no forward charge flowed in the last cycle"
  end
else
  echo "vrect_v = not measured, the last cycle was not read"
  echo "reverse_charge_pct = not measured, the last cycle was not read"
end

* read the gates outside the pulses over the whole run
*
* Each window runs from 5 us after a clock's falling edge, which leaves the
* driver its reset delay, to that clock's next rising edge, and the first one
* from the falling edge at the start. The figure is the largest mean over the
* 100 us pieces of every window. The other switch's flip couples a kick of a
* few microseconds into each gate through the switch's own drain, which the
* mean leaves out, while a gate that rests above its source counts whole.
let gate_off = -1e30
let window = 0
let last_window = floor((stop - settle) * fp)
while window <= last_window
  let half = 0
  foreach switch a b
    let off_from = settle + half * period / 2 + (window - 1) * period + 50u
    if window = 0
      let off_from = 5u
    end
    let off_to = settle + half * period / 2 + window * period
    if off_to > stop
      let off_to = stop
    end
    let piece_from = off_from
    while piece_from < off_to - 1u
      let piece_to = piece_from + 100u
      if piece_to > off_to
        let piece_to = off_to
      end
      if reached >= $&piece_to - 1n
        let gate_area = -1e30
        meas tran gate_area integ gate_{$switch} from=$&piece_from to=$&piece_to
        let gate_now = gate_area / (piece_to - piece_from)
        if gate_area <= -1e30
          let gate_off = 1e30
        end
        if gate_now > gate_off
          let gate_off = gate_now
        end
      end
      let piece_from = piece_to
    end
    let half = half + 1
  end
  let window = window + 1
end
if gate_off >= 1e30
  echo "gate_off_v = not measured, a measure of the gates failed"
else
  if reached < $&stop - 1n
    echo "gate_off_v = not measured, the run ended at $&reached s"
  else
    echo "gate_off_v = $&gate_off"
  end
end

* keep the waveforms of a run that is read node by node
if save > 0
  write waves.raw
end
.endc
.end
