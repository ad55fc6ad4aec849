/* A hand-written Liberty in the kit's layout for tests/unit/test_kitnet.tcl:
   five cells, only the attributes scripts/kitnet_lib.tcl reads (pins and
   their functions), in the kit's operator styles (& | ! and * +). */
library ("kitnet_case") {
    cell ("sky130_fd_sc_hd__a21o_1") {
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A1&A2) | (B1)";
            timing () {
                related_pin : "A1";
            }
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            power_down_function : "!VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            power_down_function : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__maj3_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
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
            function : "!(A*B)";
        }
    }
    cell ("sky130_fd_sc_hd__or2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A+B";
        }
    }
}
