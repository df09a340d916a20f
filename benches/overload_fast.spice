* Fresma overload, fast mode
.include stage_levels.inc
.param speed=1
.param period={fast_period}
.include overload_body.inc
.end
