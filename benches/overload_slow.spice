* Fresma overload, slow mode
.param speed=0
.param period=800n
.include overload_body.inc
.end
