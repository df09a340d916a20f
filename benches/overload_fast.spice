* Fresma overload, fast mode
.param speed=1
.param period=200n
.include overload_body.inc
.end
