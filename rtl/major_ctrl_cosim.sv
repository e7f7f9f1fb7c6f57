// d_cosim takes one input and one output vector, because vlnggen reorders
// separate ports. The first node of each list in the instance is the msb.
module major_ctrl_cosim (
    input  logic [16:0] inputs,
    output logic [18:0] outputs
);

    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic       fll_en;
    logic       dz_en;
    logic       ss_en;
    logic       preset;
    logic       wide_clr;
    logic       locked;
    logic       lol;
    logic       cal_fail;

    major_ctrl control (
        .clk_ref   (inputs[16]),
        .rst_n     (inputs[15]),
        .fbk8      (inputs[14]),
        .wide      (inputs[13]),
        .reg_addr  (inputs[12:9]),
        .reg_wdata (inputs[8:1]),
        .reg_we    (inputs[0]),
        .reg_rdata (reg_rdata),
        .band      (band),
        .fll_en    (fll_en),
        .dz_en     (dz_en),
        .ss_en     (ss_en),
        .preset    (preset),
        .wide_clr  (wide_clr),
        .locked    (locked),
        .lol       (lol),
        .cal_fail  (cal_fail)
    );

    assign outputs = {band, fll_en, dz_en, ss_en, preset, wide_clr, locked, lol, cal_fail, reg_rdata};

endmodule
