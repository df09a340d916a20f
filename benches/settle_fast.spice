* Fresma settling, fast mode
.param speed=1
.param period=200n
.include settle_body.inc
.end
