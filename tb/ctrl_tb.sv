// Self-checking testbench for ctrl

`timescale 1ns / 1ps

module ctrl_tb;

    localparam time HalfPeriod = 500ns;
    localparam logic [7:0] ResetWord = 8'b1000_0111;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic       rst_n = 1'b1;
    logic       sdo;
    logic [5:0] code;
    logic       test_en;
    logic       settle;

    int failures = 0;
    int reset_unknowns = 0;

    ctrl dut (
        .sclk   (sclk),
        .sdi    (sdi),
        .cs_n   (cs_n),
        .rst_n  (rst_n),
        .sdo    (sdo),
        .code   (code),
        .test_en(test_en),
        .settle (settle)
    );

    // Checks
    task automatic check_word(input logic [7:0] expected, input string what);
        logic [7:0] actual;
        actual = {settle, test_en, code};
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s: outputs %b, expected %b", what, actual, expected);
        end
    endtask

    task automatic check_bit(input logic actual, input logic expected, input string what);
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s: got %b, expected %b", what, actual, expected);
        end
    endtask

    // Every output bit that is X or Z counts once.
    task automatic count_unknowns(input string what);
        logic [8:0] outputs;
        outputs = {sdo, settle, test_en, code};
        for (int i = 0; i < 9; i++) begin
            if ($isunknown(outputs[i])) begin
                reset_unknowns++;
                $display("FAIL %s: output bit %0d is %b", what, i, outputs[i]);
            end
        end
    endtask

    // Host side
    // sdi changes after the falling edge of sclk, and sdo is sampled just
    // before the rising edge, as a host that samples on the rising edge would.
    task automatic clock_bit(input logic bit_in, output logic bit_out);
        sdi = bit_in;
        #(HalfPeriod);
        bit_out = sdo;
        sclk = 1'b1;
        #(HalfPeriod);
        sclk = 1'b0;
    endtask

    task automatic begin_frame(input logic expected_msb, input string what);
        cs_n = 1'b0;
        #10ns;
        check_bit(sdo, expected_msb, {what, ", sdo after cs_n falls"});
        #(HalfPeriod - 10ns);
    endtask

    task automatic end_frame;
        #(HalfPeriod);
        cs_n = 1'b1;
        #(4 * HalfPeriod);
    endtask

    // Sends the frame bits MSB first. Beyond 8 edges the bits wrap round the
    // frame, so a ninth edge leaves a different word in the shift register.
    task automatic send_frame(input logic [7:0] frame, input int edges,
                              input logic [7:0] in_force, input string what);
        logic [7:0] readback;
        logic       sampled;
        readback = 'x;
        begin_frame(in_force[7], what);
        for (int i = 0; i < edges; i++) begin
            clock_bit(frame[7 - (i % 8)], sampled);
            if (i < 8)
                readback[7 - i] = sampled;
        end
        for (int i = 0; i < 8 && i < edges; i++)
            check_bit(readback[7 - i], in_force[7 - i],
                      $sformatf("%s, readback bit %0d", what, 7 - i));
        end_frame();
    endtask

    task automatic write_frame(input logic [7:0] frame, input logic [7:0] in_force,
                               input string what);
        send_frame(frame, 8, in_force, what);
        check_word(frame, what);
    endtask

    task automatic apply_reset(input string what);
        rst_n = 1'b0;
        #(HalfPeriod);
        count_unknowns(what);
        check_word(ResetWord, what);
        check_bit(sdo, ResetWord[7], {what, ", sdo"});
        rst_n = 1'b1;
        #(HalfPeriod);
    endtask

    // Scenario
    initial begin
        logic sampled;

        // power-up reset
        #(2 * HalfPeriod);
        apply_reset("reset");

        // normal writes, each reading back the word before it
        write_frame(8'b0110_1010, ResetWord, "write 1");
        write_frame(8'b1001_0110, 8'b0110_1010, "write 2");
        write_frame(8'b0000_0001, 8'b1001_0110, "write 3");

        // malformed frames
        send_frame(8'b1111_1000, 7, 8'b0000_0001, "7 edges");
        check_word(8'b0000_0001, "7 edges");

        send_frame(8'b0100_0000, 9, 8'b0000_0001, "9 edges");
        check_word(8'b0000_0001, "9 edges");

        send_frame(8'b1100_0011, 24, 8'b0000_0001, "24 edges");
        check_word(8'b0000_0001, "24 edges");

        send_frame(8'b1100_0011, 0, 8'b0000_0001, "no edges");
        check_word(8'b0000_0001, "no edges");

        // cs_n glitch in the middle of a frame
        begin_frame(1'b0, "glitch");
        for (int i = 0; i < 4; i++)
            clock_bit(1'b1, sampled);
        #(HalfPeriod);
        cs_n = 1'b1;
        #20ns;
        cs_n = 1'b0;
        #(HalfPeriod);
        for (int i = 0; i < 4; i++)
            clock_bit(1'b0, sampled);
        end_frame();
        check_word(8'b0000_0001, "glitch");

        // cs_n glitch with sclk idle
        cs_n = 1'b0;
        #20ns;
        cs_n = 1'b1;
        #(2 * HalfPeriod);
        check_word(8'b0000_0001, "idle glitch");

        // sclk edges while cs_n is high
        for (int i = 0; i < 5; i++)
            clock_bit(1'b1, sampled);
        #(2 * HalfPeriod);
        send_frame(8'b1110_0000, 3, 8'b0000_0001, "5 edges deselected, 3 selected");
        check_word(8'b0000_0001, "5 edges deselected, 3 selected");

        // still writable after the bad frames
        write_frame(8'b1010_0101, 8'b0000_0001, "write 4");

        // reset in the middle of a frame
        begin_frame(1'b1, "reset mid-frame");
        for (int i = 0; i < 4; i++)
            clock_bit(1'b0, sampled);
        apply_reset("reset mid-frame");
        for (int i = 0; i < 4; i++)
            clock_bit(1'b0, sampled);
        end_frame();
        check_word(ResetWord, "after reset mid-frame");

        write_frame(8'b0010_1010, ResetWord, "write 5");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
