MICA-LIFT return from a 100 ms power-down at code 63, re-enabled at the run's code
.param code=63 off_time=100m
.include retn.inc
.end
