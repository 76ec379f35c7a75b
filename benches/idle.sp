Vanrow idle current, active with the clock stopped low after a read of word 5
.include retention_body.sp

* reset for two edges, a read of word 5 (0x5555 from the checkerboard) at 35 ns, an idle
* edge at 45 ns, then the clock stops low with precharge on and VDDP behind its headers
vsrc_clk src_clk 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0
+ 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0
+ 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0)
vsrc_rst_n src_rst_n 0 pwl(0 0 15.95n 0 16.05n {vdd})
vsrc_en src_en 0 pwl(0 0 25.95n 0 26.05n {vdd} 35.95n {vdd} 36.05n 0)
vsrc_we src_we 0 0
vsrc_sleep src_sleep 0 0
vsrc_a0 src_a0 0 pwl(0 0 25.95n 0 26.05n {vdd})
vsrc_a1 src_a1 0 0
vsrc_a2 src_a2 0 pwl(0 0 25.95n 0 26.05n {vdd})
vsrc_a3 src_a3 0 0
vsrc_din0 src_din0 0 0
vsrc_din1 src_din1 0 0
vsrc_din2 src_din2 0 0
vsrc_din3 src_din3 0 0
vsrc_din4 src_din4 0 0
vsrc_din5 src_din5 0 0
vsrc_din6 src_din6 0 0
vsrc_din7 src_din7 0 0
vsrc_din8 src_din8 0 0
vsrc_din9 src_din9 0 0
vsrc_din10 src_din10 0 0
vsrc_din11 src_din11 0 0
vsrc_din12 src_din12 0 0
vsrc_din13 src_din13 0 0
vsrc_din14 src_din14 0 0
vsrc_din15 src_din15 0 0

* the state over the measured microsecond: RET and PRE_N low, DOUT holding word 5
.control
let half = v(vdd)[0]/2
meas tran ret_max max v(ret) from=19u to=20u
meas tran pre_n_max max v(xcore.pre_n) from=19u to=20u
let dout_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level avg v(dout$bit) from=19u to=20u
  if level lt -0.5
    echo Error: no DOUT level for bit $bit
  end
  let expected = 1 - $bit % 2
  if (level gt half) ne expected
    let dout_errors = dout_errors + 1
  end
end
if (ret_max gt half) + (pre_n_max gt half) + dout_errors gt 0
  echo Error: the macro was not idle with precharge on and word 5 on DOUT
end
print dout_errors
.endc
