MICA-LIFT return from a 1 ms power-down at code 63 with the pump still charged
.param code=63 off_time=1m
.include retn.inc
.end
