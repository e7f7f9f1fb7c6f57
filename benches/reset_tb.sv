`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF_REF = 2000;
    localparam int HALF_FBK8 = 1000;
    localparam int CYCLES = 600;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       fbk8 = 1'b0;
    logic       wide = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic       fll_en, dz_en, ss_en, preset, wide_clr, locked, lol, cal_fail;

    major_ctrl dut (.*);

    logic [18:0] outputs;
    logic [18:0] unknown = '0;
    int checks = 0;

    assign outputs = {band, fll_en, dz_en, ss_en, preset, wide_clr, locked, lol, cal_fail, reg_rdata};

    always #(HALF_REF) clk_ref = ~clk_ref;

    // divider a little off target, so the sequencer runs its search and acquisition
    initial begin
        #(HALF_FBK8 / 2);
        forever #(HALF_FBK8 + 7) fbk8 = ~fbk8;
    end

    // every output bit, on both reference edges and at every register address
    task automatic check();
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            for (int i = 0; i < 19; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
            checks++;
        end
    endtask

    initial begin
        // Every flip-flop starts unknown. Reset is asserted at 100 ps, because an
        // initial value of 0 would give the asynchronous reset no edge.
        #100;
        rst_n = 1'b0;
        #(HALF_REF / 2 - 100);
        repeat (4) begin
            check();
            @(clk_ref);
            #(HALF_REF / 2);
        end
        rst_n = 1'b1;

        repeat (CYCLES) begin
            check();
            @(clk_ref);
            #(HALF_REF / 2);
        end

        // reset asserted again in the middle of a run
        rst_n = 1'b0;
        #10;
        check();
        repeat (8) begin
            @(clk_ref);
            #(HALF_REF / 2);
            check();
        end

        for (int i = 18; i >= 0; i--)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("checks = %0d", checks);
        $display("unknown_bits = %0d", $countones(unknown));
        $display("RESET END");
        $finish;
    end

endmodule
