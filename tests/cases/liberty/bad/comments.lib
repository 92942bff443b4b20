/* poplin_bad: a library header that lost its library group */

// time_unit : "1ps";
// cell (INVx1_POPLIN) { }
