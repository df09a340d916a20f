* Fresma settling, slow mode
.include stage_levels.inc
.param speed=0
.param period={slow_period}
.include settle_body.inc
.end
