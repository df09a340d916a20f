* Fresma op-amp operating point
.param speed=1

.include opamp_fixture.inc

* Output servo
* Clamp the servo to 0.4..0.8 V, because an unbounded servo also locks with INN hundreds of volts negative.
Vtarget target 0 0.9
Bservo inn 0 V = 0.6 + 0.2*tanh(5000*(v(out) - v(target)))

.control
set num_threads=1

* Check the tail, the nulling MOS and the replica at 0.9 V
op
let m5_margin_mv = 1000*(abs(@m.xdut.xm5a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm5a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let mz_overdrive_mv = 1000*(@m.xdut.xmz.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xmz.msky130_fd_pr__nfet_01v8_lvt[vth])
let replica_margin_mv = 1000*(abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m5_margin_mv = $&m5_margin_mv"
echo "mz_overdrive_mv = $&mz_overdrive_mv"
echo "replica_margin_mv = $&replica_margin_mv"

* Check the output load at 1.3 V
alter Vtarget dc = 1.3
op
let m6_margin_mv = 1000*(abs(@m.xdut.xm6a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm6a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "m6_margin_mv = $&m6_margin_mv"
.endc
.end
