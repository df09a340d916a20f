* Fresma settling, fast mode
.include stage_levels.inc
.param speed=1
.param period={fast_period}
.include settle_body.inc
.end
