/* Cell groups for the shipped-Liberty reader: pins, functions and senses only, no tables. */
library ("ws_reference") {
    cell ("ws_nand2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                related_pin : "C";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("ws_xor2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
            }
        }
    }
    cell ("ws_no_colon") {
        pin ("Y") {
            direction "output";
            function : "A";
        }
    }
    cell ("ws_bad_sense") {
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "sideways_unate";
            }
        }
    }
    cell ("ws_no_output") {
        pin ("A") {
            direction : "input";
        }
    }
    cell ("ws_cut_short") {
        pin ("Y") {
            direction : "output";
            function : "!A";
