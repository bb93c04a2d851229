/* A cell group that liberty-parser cannot read: the function attribute has no colon. */
library ("ws_shipped_garbled") {
    cell ("ws_nand2_garbled") {
        pin ("Y") {
            direction : "output";
            function "(!A) | (!B)";
        }
    }
}
