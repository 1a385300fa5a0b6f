// Botbuf mode and trim decoder

module botbuf_ctrl (
    input  logic       mode1,
    input  logic       mode0,
    input  logic       trim6,
    input  logic       trim5,
    input  logic       trim4,
    input  logic       trim3,
    input  logic       trim2,
    input  logic       trim1,
    input  logic       trim0,
    output logic       quiet,
    output logic       quiet_n,
    output logic       pd,
    output logic       pd_n,
    output logic       sink,
    output logic       source,
    output logic       dac5,
    output logic       dac4,
    output logic       dac3,
    output logic       dac2,
    output logic       dac1,
    output logic       dac0,
    output logic       dac5_n,
    output logic       dac4_n,
    output logic       dac3_n,
    output logic       dac2_n,
    output logic       dac1_n,
    output logic       dac0_n
);

    // Decode the mode: 00 fast, 01 quiet, 10 power-down, 11 reserved and read as quiet
    // Power-down sits on 10, so a change between two legal codes with skewed pins passes
    // through 00 or 11 and never powers the buffer down.
    assign quiet   = mode0;
    assign quiet_n = ~mode0;
    assign pd      = mode1 & ~mode0;
    assign pd_n    = ~pd;

    // Trim sign
    assign sink   = ~trim6;
    assign source = trim6;

    // Trim magnitude groups
    assign {dac5, dac4, dac3, dac2, dac1, dac0} = {trim5, trim4, trim3, trim2, trim1, trim0};
    assign {dac5_n, dac4_n, dac3_n, dac2_n, dac1_n, dac0_n} = ~{trim5, trim4, trim3, trim2, trim1, trim0};

endmodule
