* Fresma op-amp operating point
.include stage_levels.inc
.param speed=1

.include opamp_fixture.inc

.include opamp_servo.inc

* Probe copies of M5, M1, MZ, M10 and M6
* The extracted op-amp renames its devices, so copies of them are held at the op-amp's own node voltages
* and read instead. They draw their current from the bench's sources, not from the op-amp.
Etail tailcopy 0 xdut.tail 0 1
Ed1 d1copy 0 xdut.d1 0 1
En1 n1copy 0 xdut.n1 0 1
Evz vzcopy 0 xdut.vz 0 1
Eout outcopy 0 out 0 1
.include opamp_probes.inc

.control
set num_threads=1

* Trim the output to 0.9 V
op
let trim = vref09 - v(inn)
alter Vtrim dc = trim

* Check the tail, the pair, the nulling MOS and the replica at 0.9 V
op
let output = v(out)
if abs(output - vref09) < 1m
  let m5_margin_mv = 1000*(abs(@m.xp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let pair_margin_mv = 1000*(abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let mz_overdrive_mv = 1000*(@m.xpz.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xpz.msky130_fd_pr__nfet_01v8_lvt[vth])
  let replica_margin_mv = 1000*(abs(@m.xp10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "m5_margin_mv = $&m5_margin_mv"
  echo "pair_margin_mv = $&pair_margin_mv"
  echo "mz_overdrive_mv = $&mz_overdrive_mv"
  echo "replica_margin_mv = $&replica_margin_mv"
else
  echo "output at $&output V instead of 0.9 V, margins not printed"
end

* Trim the output to 1.3 V
let step = 1.3 - vref09
alter Vsweep dc = step
op
let trim = vref09 - v(inn)
alter Vtrim dc = trim

* Check the output load at 1.3 V
op
let output = v(out)
if abs(output - 1.3) < 1m
  let m6_margin_mv = 1000*(abs(@m.xp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "m6_margin_mv = $&m6_margin_mv"
else
  echo "output at $&output V instead of 1.3 V, m6_margin_mv not printed"
end
.endc
.end
