* Fresma settling, slow mode
.param speed=0
.param period=800n
.include settle_body.inc
.end
