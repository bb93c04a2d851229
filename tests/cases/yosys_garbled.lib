/* Garbled on purpose: the cell group is never closed and a pin has no name. */
library (garbled) {
    delay_model : "table_lookup";
    cell ("broken_nand2") {
        area : 1.0;
        pin ( {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
}
