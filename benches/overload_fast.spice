* Fresma overload, fast mode
.include stage_levels.inc
.param speed=1
.param period={fast_period}

* Row limit, which sets how far the fine time grid reaches
.param settle_limit=80n

.include overload_body.inc
.end
