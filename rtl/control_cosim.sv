// Control logic for d_cosim

// Keep the precision at 1 ns. ngspice can step back by about 80 ps after a
// rejected time step, and the co-simulation shim reports every step back
// longer than one time unit as a time reversal.
`timescale 1ns / 1ns

// Icarus maps the first node of the d_cosim instance to the most significant
// bit, so both vectors run from bit 10 and bit 22 downwards in the pin order
// of the control_logic subcircuit:
//   d_in[10:0]  = {clk, rst_n, en, test, n[2:0], q[2:0], cmp}
//   d_out[22:0] = {pwr_en, hold, n_bits[2:0], q_bits[2:0], test_mode, cmp_en,
//                  code[11:0], done}
module control_cosim (
    input  logic [10:0] d_in,
    output logic [22:0] d_out
);

    logic        pwr_en;
    logic        hold;
    logic [2:0]  n_bits;
    logic [2:0]  q_bits;
    logic        test_mode;
    logic        cmp_en;
    logic [11:0] code;
    logic        done;

    control logic_core (
        .clk      (d_in[10]),
        .rst_n    (d_in[9]),
        .en       (d_in[8]),
        .test     (d_in[7]),
        .n        (d_in[6:4]),
        .q        (d_in[3:1]),
        .cmp      (d_in[0]),
        .pwr_en   (pwr_en),
        .hold     (hold),
        .n_bits   (n_bits),
        .q_bits   (q_bits),
        .test_mode(test_mode),
        .cmp_en   (cmp_en),
        .code     (code),
        .done     (done)
    );

    assign d_out = {pwr_en, hold, n_bits, q_bits, test_mode, cmp_en, code, done};

endmodule
