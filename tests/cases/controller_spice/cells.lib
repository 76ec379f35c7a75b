library ("cases") {
    cell ("sky130_fd_sc_hd__conb_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dfrbp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
        pin ("Q_N") {
            direction : "output";
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nor3b_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C_N") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__decap_3") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
    }
}
