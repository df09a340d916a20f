* Fresma op-amp input offset
.include stage_levels.inc
.param speed=1
.param mc_mm_switch=1

.include opamp_fixture.inc

* Close the op-amp as a follower
Vfollow inn out 0

.control
set num_threads=1
save v(out) v(inp)
op
let offset_mv = 1000*(v(out) - v(inp))
echo "offset_mv = $&offset_mv"
.endc
.end
