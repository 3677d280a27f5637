// trim_seq with its pins gathered into vectors for ngspice's d_cosim

// The Verilator shim of d_cosim sets each port bit with a plain int shift, so no vector may
// be wider than 32 bits. We split the pins into a control and a trim vector each way, and
// carry in only the four FINE bits that the sequencer reads.
module trim_seq_cosim (
    input  wire [5:0]  control_in,
    input  wire [31:0] trim_in,
    output wire [31:0] dac_out,
    output wire [5:0]  status_out
);

    wire [31:0] fine;

    assign fine = {7'd0, control_in[3], 7'd0, control_in[2], 7'd0, control_in[1], 7'd0, control_in[0]};

    trim_seq sequencer (
        .clk       (control_in[5]),
        .trim_en   (control_in[4]),
        .fine      (fine),
        .trim      (trim_in),
        .dac_code  (dac_out),
        .cal_en    (status_out[5]),
        .cal_sel   (status_out[4:2]),
        .trim_so   (status_out[1]),
        .trim_done (status_out[0])
    );

endmodule
