module ctrl_sequencer;
    localparam int PRESET_SETTLE = 96;
    localparam int PRESET_SETTLE = 64;
endmodule
