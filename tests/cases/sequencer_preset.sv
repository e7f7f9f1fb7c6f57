module ctrl_sequencer;
    localparam int SETTLE_OTHER  = 4;
    localparam int PRESET_SETTLE = 96;
    localparam int RETRY_SETTLE  = 16;
endmodule
