// Botbuf mode decoder testbench

`timescale 1ns / 1ps

module botbuf_mode_tb;

    logic mode1_drive;
    logic mode0_drive;
    logic drive_pins;
    wire  mode1;
    wire  mode0;
    wire  quiet;
    wire  quiet_n;
    int   failures;

    // Float the pins until the test drives them
    assign mode1 = drive_pins ? mode1_drive : 1'bz;
    assign mode0 = drive_pins ? mode0_drive : 1'bz;

    botbuf_mode dut (
        .mode1  (mode1),
        .mode0  (mode0),
        .quiet  (quiet),
        .quiet_n(quiet_n)
    );

    // Reference decode, one row a code
    function automatic logic expected_quiet(input logic [1:0] code);
        case (code)
            2'b00:   return 1'b0;
            2'b01:   return 1'b1;
            2'b10:   return 1'b1;
            2'b11:   return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic string mode_name(input logic value);
        return value ? "quiet" : "fast";
    endfunction

    task automatic report(input string message);
        failures++;
        $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // Check one driven code against the reference
    task automatic check_code(input logic [1:0] code);
        logic want;
        {mode1_drive, mode0_drive} = code;
        drive_pins = 1'b1;
        #10;
        want = expected_quiet(code);
        // Reduce to one bit, because this Icarus gives $isunknown of a concatenation as 1
        if ((^{quiet, quiet_n}) === 1'bx)
            report($sformatf("code %b gives quiet %b and quiet_n %b with the pins driven",
                             code, quiet, quiet_n));
        else begin
            if (quiet !== want)
                report($sformatf("code %b decodes as %s, expected %s",
                                 code, mode_name(quiet), mode_name(want)));
            if (quiet_n !== ~quiet)
                report($sformatf("code %b gives quiet_n %b, not the inverse of quiet %b",
                                 code, quiet_n, quiet));
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        drive_pins = 1'b0;
        mode1_drive = 1'b0;
        mode0_drive = 1'b0;

        // Reset with floating pins
        // Undriven pins leave both outputs unknown, which is allowed until they are driven.
        #10;
        $display("pins floating, quiet %b and quiet_n %b, unknown allowed", quiet, quiet_n);

        // Drive every code from the floating state
        $display("checking every code after floating pins");
        for (int code = 0; code < 4; code++) begin
            drive_pins = 1'b0;
            #10;
            check_code(code[1:0]);
        end

        // Step between every pair of codes
        $display("checking every change between codes");
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                check_code(from[1:0]);
                check_code(to[1:0]);
            end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
