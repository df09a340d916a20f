* Fresma op-amp operating point
.include stage_levels.inc
.param speed=1

.include opamp_fixture.inc

* Output servo
* Clamp the servo to 0.4..0.8 V, because an unbounded servo also locks with INN hundreds of volts negative.
Vtarget target 0 0.9
Bservo inn 0 V = 0.6 + 0.2*tanh(5000*(v(out) - v(target)))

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

* Check the tail, the pair, the nulling MOS and the replica at 0.9 V
op
let m5_margin_mv = 1000*(abs(@m.xp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let pair_margin_mv = 1000*(abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mz_overdrive_mv = 1000*(@m.xpz.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xpz.msky130_fd_pr__nfet_01v8_lvt[vth])
let replica_margin_mv = 1000*(abs(@m.xp10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m5_margin_mv = $&m5_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "mz_overdrive_mv = $&mz_overdrive_mv"
echo "replica_margin_mv = $&replica_margin_mv"

* Check the output load at 1.3 V
alter Vtarget dc = 1.3
op
let m6_margin_mv = 1000*(abs(@m.xp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m6_margin_mv = $&m6_margin_mv"
.endc
.end
