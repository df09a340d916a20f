* Fresma overload, slow mode
.include stage_levels.inc
.param speed=0
.param period={slow_period}

* Row limit, which sets how far the fine time grid reaches
.param settle_limit=320n

.include overload_body.inc
.end
