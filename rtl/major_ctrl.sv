module major_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fbk8,
    input  logic       wide,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic       fll_en,
    output logic       dz_en,
    output logic       ss_en,
    output logic       preset,
    output logic       wide_clr,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [3:0] ADDR_CONTROL  = 4'h0;
    localparam logic [3:0] ADDR_OVERRIDE = 4'h1;
    localparam logic [3:0] ADDR_HANDOVER = 4'h2;
    localparam logic [3:0] ADDR_STATUS   = 4'h3;
    localparam logic [3:0] ADDR_SEARCH   = 4'h4;
    localparam logic [3:0] ADDR_COUNT    = 4'h5;

    logic       reset_meta;
    logic       reset_n;
    logic       wide_meta;
    logic       wide_seen;
    logic [7:0] gray;
    logic       window_restart;
    logic       window_done;
    logic [7:0] window_count;
    logic [7:0] last_count;
    logic       override;
    logic       hold;
    logic [2:0] override_band;
    logic [7:0] handover_length;
    logic       restart;
    logic       lol_clear;
    logic [3:0] state_code;
    logic [1:0] failed_acquisitions;
    logic       failed_search;
    logic       override_pending;

    // reset released on a falling reference edge
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Wide is read and wide_clr toggled on the same falling edge, so the clear
    // follows the read by the clock-to-output delay. A flag set inside that gap
    // is lost, which only happens out of lock.
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            wide_meta <= 1'b0;
            wide_seen <= 1'b0;
            wide_clr  <= 1'b0;
        end else begin
            wide_meta <= wide;
            wide_seen <= wide_meta;
            wide_clr  <= ~wide_clr;
        end
    end

    // divider count
    ctrl_counter counter (
        .fbk8  (fbk8),
        .rst_n (rst_n),
        .gray  (gray)
    );

    ctrl_window window (
        .clk_ref (clk_ref),
        .reset_n (reset_n),
        .gray    (gray),
        .restart (window_restart),
        .done    (window_done),
        .count   (window_count)
    );

    // registers
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            override        <= 1'b0;
            hold            <= 1'b0;
            override_band   <= '0;
            // The pump's residual mean current at the end of acquisition decays with
            // the filter's integral time constant R*C1 (0.24 us at tt, 0.35 us at ss
            // with C1 = 20 pF), far slower than the loop bandwidth. 180 cycles are
            // 3 R*C1 at tt and 2.1 at ss.
            handover_length <= 8'd45;
            restart         <= 1'b0;
            lol_clear       <= 1'b0;
            last_count      <= '0;
        end else begin
            restart   <= 1'b0;
            lol_clear <= 1'b0;
            if (window_done)
                last_count <= window_count;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        override <= reg_wdata[0];
                        hold     <= reg_wdata[1];
                        restart  <= reg_wdata[7];
                    end
                    ADDR_OVERRIDE: override_band   <= reg_wdata[2:0];
                    ADDR_HANDOVER: handover_length <= reg_wdata;
                    ADDR_STATUS:   lol_clear       <= reg_wdata[1];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:  reg_rdata = {6'd0, hold, override};
            ADDR_OVERRIDE: reg_rdata = {5'd0, override_band};
            ADDR_HANDOVER: reg_rdata = handover_length;
            ADDR_STATUS:   reg_rdata = {state_code, override_pending, cal_fail, lol, locked};
            ADDR_SEARCH:   reg_rdata = {1'b0, failed_search, failed_acquisitions, 1'b0, band};
            ADDR_COUNT:    reg_rdata = last_count;
            default:       reg_rdata = '0;
        endcase
    end

    ctrl_sequencer sequencer (
        .clk_ref             (clk_ref),
        .reset_n             (reset_n),
        .wide_seen           (wide_seen),
        .window_done         (window_done),
        .window_count        (window_count),
        .override            (override),
        .override_band       (override_band),
        .hold                (hold),
        .restart             (restart),
        .handover_length     (handover_length),
        .lol_clear           (lol_clear),
        .window_restart      (window_restart),
        .band                (band),
        .fll_en              (fll_en),
        .dz_en               (dz_en),
        .ss_en               (ss_en),
        .preset              (preset),
        .locked              (locked),
        .lol                 (lol),
        .cal_fail            (cal_fail),
        .state_code          (state_code),
        .failed_acquisitions (failed_acquisitions),
        .failed_search       (failed_search),
        .override_pending    (override_pending)
    );

endmodule
