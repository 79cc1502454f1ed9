ota block bench (stub)
.include xtal.inc
.control
echo "gm_us = 1"
.endc
.end
