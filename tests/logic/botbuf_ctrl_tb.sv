// Botbuf mode and trim decoder testbench

`timescale 1ns / 1ps

module botbuf_ctrl_tb;

    localparam int PINS = 9;
    localparam int CODES = 1 << PINS;
    localparam int OUTPUTS = 18;
    localparam int SHOWN = 20;

    // Pin code bits, mode1 at the top and trim0 at the bottom
    logic [PINS-1:0] code_drive;
    logic            drive_pins;
    wire  [PINS-1:0] pins;

    wire quiet, quiet_n, pd, pd_n, sink, source;
    wire dac5, dac4, dac3, dac2, dac1, dac0;
    wire dac5_n, dac4_n, dac3_n, dac2_n, dac1_n, dac0_n;
    wire [OUTPUTS-1:0] outputs;

    int failures;
    int checks;

    string output_names[OUTPUTS] = '{
        "quiet", "quiet_n", "pd", "pd_n", "sink", "source",
        "dac5", "dac4", "dac3", "dac2", "dac1", "dac0",
        "dac5_n", "dac4_n", "dac3_n", "dac2_n", "dac1_n", "dac0_n"
    };

    // Float the pins until the test drives them
    assign pins = drive_pins ? code_drive : {PINS{1'bz}};

    botbuf_ctrl dut (
        .mode1  (pins[8]),
        .mode0  (pins[7]),
        .trim6  (pins[6]),
        .trim5  (pins[5]),
        .trim4  (pins[4]),
        .trim3  (pins[3]),
        .trim2  (pins[2]),
        .trim1  (pins[1]),
        .trim0  (pins[0]),
        .quiet  (quiet),
        .quiet_n(quiet_n),
        .pd     (pd),
        .pd_n   (pd_n),
        .sink(sink),
        .source(source),
        .dac5   (dac5),
        .dac4   (dac4),
        .dac3   (dac3),
        .dac2   (dac2),
        .dac1   (dac1),
        .dac0   (dac0),
        .dac5_n (dac5_n),
        .dac4_n (dac4_n),
        .dac3_n (dac3_n),
        .dac2_n (dac2_n),
        .dac1_n (dac1_n),
        .dac0_n (dac0_n)
    );

    // Outputs in port order, quiet at the top
    assign outputs = {quiet, quiet_n, pd, pd_n, sink, source,
                      dac5, dac4, dac3, dac2, dac1, dac0,
                      dac5_n, dac4_n, dac3_n, dac2_n, dac1_n, dac0_n};

    // Reference mode decode as {quiet, pd}, one row a mode code
    function automatic bit [1:0] expected_mode(input int mode);
        case (mode)
            0:       return 2'b00;  // fast
            1:       return 2'b10;  // quiet
            2:       return 2'b01;  // power-down
            3:       return 2'b10;  // reserved, as quiet
            default: $fatal(1, "mode code %0d out of range", mode);
        endcase
    endfunction

    // Reference outputs from the code's value
    function automatic bit [OUTPUTS-1:0] expected_outputs(input int code);
        int mode = code / 128;
        int sign = (code / 64) % 2;
        int magnitude = code % 64;
        bit [1:0] decoded = expected_mode(mode);
        bit [OUTPUTS-1:0] want;
        want[17] = decoded[1];
        want[16] = !decoded[1];
        want[15] = decoded[0];
        want[14] = !decoded[0];
        want[13] = (sign == 0);
        want[12] = (sign == 1);
        for (int group = 0; group < 6; group++) begin
            want[6 + group] = (magnitude / (1 << group)) % 2 == 1;
            want[group] = (magnitude / (1 << group)) % 2 == 0;
        end
        return want;
    endfunction

    task automatic report(input string message);
        if (failures < SHOWN)
            $display("FAIL at %0t: %s", $realtime, message);
        else if (failures == SHOWN)
            $display("further failures are counted but not shown");
        failures++;
    endtask

    // Drive one code and check every output
    task automatic check_code(input int code);
        bit [OUTPUTS-1:0] want;
        code_drive = code[PINS-1:0];
        drive_pins = 1'b1;
        #10;
        checks++;
        want = expected_outputs(code);

        // Reduce to one bit, because this Icarus gives $isunknown of a concatenation as 1
        if ((^outputs) === 1'bx) begin
            report($sformatf("code %b gives outputs %b with the pins driven", code_drive, outputs));
            return;
        end

        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== want[index])
                report($sformatf("code %b gives %s = %b, expected %b",
                                 code_drive, output_names[OUTPUTS - 1 - index], outputs[index], want[index]));

        if (quiet_n !== ~quiet)
            report($sformatf("code %b gives quiet_n %b against quiet %b", code_drive, quiet_n, quiet));
        if (pd_n !== ~pd)
            report($sformatf("code %b gives pd_n %b against pd %b", code_drive, pd_n, pd));
        if (sink !== ~source)
            report($sformatf("code %b gives sink %b against source %b", code_drive, sink, source));
        if ({dac5_n, dac4_n, dac3_n, dac2_n, dac1_n, dac0_n} !== ~{dac5, dac4, dac3, dac2, dac1, dac0})
            report($sformatf("code %b gives dac %b against dac_n %b", code_drive,
                             {dac5, dac4, dac3, dac2, dac1, dac0},
                             {dac5_n, dac4_n, dac3_n, dac2_n, dac1_n, dac0_n}));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        checks = 0;
        drive_pins = 1'b0;
        code_drive = '0;

        // Reset with floating pins
        // Undriven pins leave the outputs unknown, which is allowed until they are driven.
        #10;
        $display("logic: pins floating, outputs %b, unknown allowed", outputs);

        // Drive every code from the floating state
        $display("logic: checking all %0d codes after floating pins", CODES);
        for (int code = 0; code < CODES; code++) begin
            drive_pins = 1'b0;
            #10;
            check_code(code);
        end

        // Change one pin at a time from every code
        $display("logic: checking every single-pin change from every code");
        for (int code = 0; code < CODES; code++)
            for (int pin = 0; pin < PINS; pin++) begin
                check_code(code);
                check_code(code ^ (1 << pin));
                if (pin == PINS - 1 && code % 128 == 127)
                    $display("logic: codes up to %b done, %0d failures so far", code[PINS-1:0], failures);
            end

        // Refuse a run that checked less than it should
        if (checks != CODES * (1 + 2 * PINS))
            report($sformatf("%0d checks made, expected %0d", checks, CODES * (1 + 2 * PINS)));

        $display("logic: %0d checks made", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
