* Fresma overload, slow mode
.include stage_levels.inc
.param speed=0
.param period={slow_period}
.include overload_body.inc
.end
