VDD vdd 0 1.8
XDUT vdd 0 inp inn iref out test_mode ring_mode ring zcd
