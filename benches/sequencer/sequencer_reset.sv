// Reset test of trim_seq in Icarus: no output bit may be x or z after TRIM_EN.

`timescale 1ns / 10ps

module sequencer_reset;

    logic        clk = 1'b1;
    logic        trim_en = 1'b0;
    logic [31:0] fine = 32'h0000_0000;
    logic [31:0] trim = 32'hA5C3_0F96;

    logic [31:0] dac_code;
    logic        cal_en;
    logic [2:0]  cal_sel;
    logic        trim_so;
    logic        trim_done;

    trim_seq dut (
        .clk       (clk),
        .trim_en   (trim_en),
        .fine      (fine),
        .trim      (trim),
        .dac_code  (dac_code),
        .cal_en    (cal_en),
        .cal_sel   (cal_sel),
        .trim_so   (trim_so),
        .trim_done (trim_done)
    );

    always #2 clk = ~clk;

    int unknown = 0;
    int checks = 0;

    task automatic check(input string when);
        logic [37:0] word;
        int found;
        word  = {dac_code, cal_en, cal_sel, trim_so, trim_done};
        found = 0;
        for (int i = 0; i < $bits(word); i++)
            if (word[i] !== 1'b0 && word[i] !== 1'b1) found++;
        if (found > 0) $display("%0d unknown output bits %s at %0t", found, when, $time);
        unknown += found;
        checks++;
    endtask

    initial begin
        // Idle with TRIM_EN low
        repeat (4) @(posedge clk);
        #1 check("with TRIM_EN low");

        // Away from both edges, as a tester would drive it
        @(posedge clk);
        #1 trim_en = 1'b1;
        repeat (4) @(posedge clk);
        #1 check("after TRIM_EN rose");
        repeat (20) @(posedge clk);
        #1 check("during the search");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
