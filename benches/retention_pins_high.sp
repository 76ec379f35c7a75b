Vanrow retention current in sleep, clock stopped low, with ADDR, DIN, EN and WE held at VDD through the sleep
.include ../build/stim/sleep_pins_high.inc
.include retention_body.sp
