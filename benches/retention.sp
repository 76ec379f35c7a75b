Vanrow retention current in sleep, clock stopped low
.include ../build/stim/sleep_entry.inc
.include retention_body.sp
