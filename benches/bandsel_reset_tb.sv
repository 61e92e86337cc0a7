`timescale 1ns / 1ps

module bandsel_reset_tb;

    // start is driven low from power-up, as the logic requires, and div is unknown until the LO runs
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       div = 1'bx;
    logic [2:0] code;
    logic       done;
    logic       no_cover;

    logic [4:0] unknown = '0;   // code[2:0], done, no_cover

    vco_bandsel dut (.clk_ref, .rst_n, .start, .div, .code, .done, .no_cover);

    always #12.5 clk_ref = ~clk_ref;

    // DIVIDED LO
    // div runs at about 150 MHz from the release of reset, so the div side leaves reset as well
    initial begin
        wait (rst_n === 1'b0);
        wait (rst_n === 1'b1);
        div = 1'b0;
        forever #3.3 div = ~div;
    end

    function automatic int count_unknown(input logic [4:0] outputs);
        int found = 0;
        for (int index = 0; index < 5; index++)
            found += $isunknown(outputs[index]);
        return found;
    endfunction

    task automatic sample;
        logic [4:0] outputs;
        outputs = {code, done, no_cover};
        for (int index = 0; index < 5; index++)
            if ($isunknown(outputs[index]))
                unknown[index] = 1'b1;
    endtask

    initial begin
        // POWER-UP
        repeat (4) @(posedge clk_ref);
        #1 $display("before reset %0d outputs unknown", count_unknown({code, done, no_cover}));

        // RESET
        rst_n = 1'b0;
        #1 sample();
        repeat (4) @(posedge clk_ref);
        #1 sample();
        rst_n = 1'b1;

        // AFTER RESET
        repeat (100) begin
            @(posedge clk_ref);
            #1 sample();
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
