/* Cell groups for the discovery comparison: pins, functions and senses only, no tables. */
library ("ws_shipped") {
    cell ("ws_nand2_a_only") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("ws_nand2_unknown_pin") {
        pin ("A") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!C)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
