// Self-checking testbench for ctrl, against a model of the frame rules

`timescale 1ns / 1ps

module ctrl_tb;

    localparam logic [7:0] ResetWord = 8'b1000_0101;
    localparam int RandomSeed = 17;
    localparam int RandomWrites = 48;
    localparam int RandomFrames = 96;
    localparam int Timings = 4;
    localparam int ResetHold = 300;
    localparam int ResetRecovery = 100;
    localparam int GlitchWidth = 20;
    localparam int MessageLimit = 40;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       cs_n = 1'b1;
    logic       rst_n = 1'b1;
    logic       sdo;
    logic [5:0] code;
    logic       test_en;
    logic       settle;

    int    failures = 0;
    int    reset_unknowns = 0;
    int    checks = 0;
    int    frames = 0;
    string step = "power-up";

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

    // Model of the frame rules
    // A reset restarts an open frame: the edges after it count from zero and
    // sdo reads the reset word from bit 7.
    logic [7:0] model_word;
    logic [7:0] model_readback;
    logic [7:0] model_shift;
    int         model_edges = 0;
    int         model_index = 0;
    bit         model_valid = 1'b0;

    task automatic model_start;
        model_readback = model_word;
        model_edges    = 0;
        model_index    = 0;
    endtask

    always @(negedge rst_n) begin
        model_valid = 1'b1;
        model_word  = ResetWord;
        model_start();
    end

    always @(negedge cs_n)
        if (rst_n) model_start();

    always @(posedge sclk)
        if (rst_n && !cs_n) begin
            model_shift = {model_shift[6:0], sdi};
            model_edges++;
        end

    always @(negedge sclk)
        if (rst_n && !cs_n) model_index = model_edges;

    always @(posedge cs_n)
        if (rst_n && model_edges == 8) model_word = model_shift;

    // x means that the rules leave sdo free (after the eighth bit)
    function automatic logic model_sdo;
        if (!rst_n || cs_n)
            return model_word[7];
        if (model_index < 8)
            return model_readback[7 - model_index];
        return 1'bx;
    endfunction

    // Checks
    task automatic fail(input string message);
        failures++;
        if (failures <= MessageLimit)
            $display("FAIL at %0.0f ns, %s: %s", $realtime, step, message);
    endtask

    task automatic check_word(input logic [7:0] expected, input string what);
        logic [7:0] actual;
        actual = {settle, test_en, code};
        if (actual !== expected)
            fail($sformatf("%s: outputs %b, expected %b", what, actual, expected));
    endtask

    task automatic count_unknowns(input string what);
        logic [8:0] outputs;
        outputs = {sdo, settle, test_en, code};
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i])) begin
                reset_unknowns++;
                $display("UNKNOWN at %0.0f ns, %s, %s: output bit %0d is %b",
                         $realtime, step, what, i, outputs[i]);
            end
    endtask

    // Outputs only change at an input edge in RTL, so a look 1 ps after
    // every change covers every interval of the run.
    always @(sclk, sdi, cs_n, rst_n, sdo, code, test_en, settle) begin
        #1ps;
        if (model_valid) begin
            logic  expected_sdo;
            string source;
            checks++;
            check_word(model_word, "model");
            expected_sdo = model_sdo();
            if (!rst_n || cs_n)
                source = "bit 7 of the word in force";
            else
                source = $sformatf("bit %0d of %b", 7 - model_index, model_readback);
            if (expected_sdo !== 1'bx && sdo !== expected_sdo)
                fail($sformatf("model: sdo %b, expected %b, %s", sdo, expected_sdo, source));
        end
    end

    // Host timing in ns
    // Where the window leaves room, sdi is driven x outside it, so that a
    // sample taken at the wrong moment shows up as an unknown word.
    int    high_time, low_time, setup_time, hold_time, lead_time, lag_time;
    bit    x_fill;
    string timing_name;

    task automatic use_timing(input int choice);
        case (choice)
            0: begin
                timing_name = "nominal";
                {high_time, low_time, setup_time, hold_time, lead_time, lag_time} =
                    {32'd500, 32'd500, 32'd490, 32'd510, 32'd500, 32'd500};
            end
            1: begin
                timing_name = "short high";
                {high_time, low_time, setup_time, hold_time, lead_time, lag_time} =
                    {32'd400, 32'd600, 32'd100, 32'd100, 32'd100, 32'd100};
            end
            2: begin
                timing_name = "short low";
                {high_time, low_time, setup_time, hold_time, lead_time, lag_time} =
                    {32'd600, 32'd400, 32'd100, 32'd100, 32'd100, 32'd100};
            end
            default: begin
                timing_name = "slow";
                {high_time, low_time, setup_time, hold_time, lead_time, lag_time} =
                    {32'd3000, 32'd5000, 32'd100, 32'd100, 32'd2000, 32'd2000};
            end
        endcase
        x_fill = setup_time + hold_time < high_time + low_time;
    endtask

    // Host side
    // sdo is sampled just before each rising edge, as a host that samples on
    // the rising edge would.
    logic [7:0] readback;
    int         rises;
    int         high_spent;

    task automatic rise(input logic value);
        #((rises == 0 ? lead_time : low_time) - setup_time);
        sdi = value;
        #(setup_time);
        if (rises < 8)
            readback[7 - rises] = sdo;
        rises++;
        sclk = 1'b1;
        high_spent = 0;
        if (x_fill) begin
            #(hold_time);
            sdi = 1'bx;
            high_spent = hold_time;
        end
    endtask

    task automatic fall;
        #(high_time - high_spent);
        sclk = 1'b0;
    endtask

    task automatic open_frame;
        frames++;
        rises = 0;
        readback = 'x;
        cs_n = 1'b0;
    endtask

    task automatic close_frame;
        #(rises == 0 ? lead_time + lag_time : lag_time);
        cs_n = 1'b1;
    endtask

    task automatic check_readback(input logic [7:0] in_force, input string what);
        for (int i = 0; i < 8 && i < rises; i++)
            if (readback[7 - i] !== in_force[7 - i])
                fail($sformatf("%s: readback bit %0d is %b, expected %b",
                               what, 7 - i, readback[7 - i], in_force[7 - i]));
    endtask

    // The last `edges` bits of stream, oldest first, in one frame
    task automatic send_frame(input logic [63:0] stream, input int edges, input string what);
        logic [7:0] in_force;
        step = $sformatf("%s, %s timing", what, timing_name);
        in_force = {settle, test_en, code};
        open_frame();
        for (int i = 0; i < edges; i++) begin
            rise(stream[edges - 1 - i]);
            fall();
        end
        close_frame();
        #(lead_time);
        check_readback(in_force, "frame");
        check_word(edges == 8 ? stream[7:0] : in_force, "after the frame");
    endtask

    task automatic write_word(input logic [7:0] word, input string what);
        send_frame({56'd0, word}, 8, $sformatf("%s 0x%h", what, word));
    endtask

    // cs_n goes high for GlitchWidth after `split` bits, cutting the frame in two
    task automatic glitch_frame(input logic [7:0] word, input int split);
        logic [7:0] in_force;
        step = $sformatf("glitch after %0d edges, %s timing", split, timing_name);
        in_force = {settle, test_en, code};
        open_frame();
        for (int i = 0; i < split; i++) begin
            rise(word[7 - i]);
            fall();
        end
        close_frame();
        check_readback(in_force, "first part");
        #(GlitchWidth);
        open_frame();
        for (int i = split; i < 8; i++) begin
            rise(word[7 - i]);
            fall();
        end
        close_frame();
        #(lead_time);
        check_readback(in_force, "second part");
        check_word(in_force, "after the frame");
    endtask

    task automatic idle_glitch;
        logic [7:0] in_force;
        step = $sformatf("cs_n glitch with sclk idle, %s timing", timing_name);
        in_force = {settle, test_en, code};
        frames++;
        cs_n = 1'b0;
        #(GlitchWidth);
        cs_n = 1'b1;
        #(lead_time);
        check_word(in_force, "after the glitch");
    endtask

    task automatic deselected_edges(input int edges);
        logic [7:0] in_force;
        step = $sformatf("%0d edges with cs_n high, %s timing", edges, timing_name);
        in_force = {settle, test_en, code};
        rises = 0;
        for (int i = 0; i < edges; i++) begin
            rise(1'($urandom_range(1, 0)));
            fall();
        end
        #(lag_time);
        check_word(in_force, "after the edges");
    endtask

    // Reset
    task automatic check_reset(input string what);
        check_word(ResetWord, what);
        if (sdo !== ResetWord[7])
            fail($sformatf("%s: sdo %b, expected %b", what, sdo, ResetWord[7]));
    endtask

    task automatic pulse_reset;
        rst_n = 1'b0;
        #1;
        count_unknowns("asserted");
        check_reset("reset asserted");
        #(ResetHold - 1);
        count_unknowns("held");
        check_reset("reset held");
        rst_n = 1'b1;
        #1;
        count_unknowns("released");
        check_reset("reset released");
        #(ResetRecovery - 1);
    endtask

    // rst_n pulsed after `cycles` whole sclk cycles of a frame, with sclk low,
    // or with sclk high after the next rising edge. The frame then ends with
    // no more edges.
    task automatic reset_in_frame(input logic [9:0] bits, input int cycles, input bit high_phase);
        step = $sformatf("reset after %0d cycles, sclk %s, %s timing",
                         cycles, high_phase ? "high" : "low", timing_name);
        open_frame();
        for (int i = 0; i < cycles; i++) begin
            rise(bits[9 - i]);
            fall();
        end
        if (high_phase)
            rise(bits[9 - cycles]);
        #(ResetRecovery);
        pulse_reset();
        if (high_phase)
            fall();
        close_frame();
        #(lead_time);
        check_word(ResetWord, "after the frame");
    endtask

    task automatic reset_idle(input string what);
        step = $sformatf("reset %s, %s timing", what, timing_name);
        #(ResetRecovery);
        pulse_reset();
        check_word(ResetWord, "after the reset");
    endtask

    function automatic logic [7:0] random_word;
        logic [7:0] word;
        do word = 8'($urandom_range(255, 0)); while (word == ResetWord);
        return word;
    endfunction

    function automatic logic [63:0] random_stream;
        return {$urandom, $urandom};
    endfunction

    // Every reset point of one frame, each between a write that moves the
    // outputs away from the reset word and a good frame that reads it back
    task automatic reset_sweep;
        write_word(random_word(), "before reset");
        reset_idle("before cs_n falls");
        write_word(random_word(), "after reset");

        for (int cycles = 0; cycles < 10; cycles++)
            for (int phase = 0; phase < 2; phase++) begin
                write_word(random_word(), "before reset");
                reset_in_frame({random_word(), 2'($urandom_range(3, 0))}, cycles, phase[0]);
                write_word(random_word(), "after reset");
            end

        write_word(random_word(), "before reset");
        reset_idle("after cs_n rises");
        write_word(random_word(), "after reset");
    endtask

    // Scenario
    initial begin
        int seed;
        logic [63:0] stream;
        int edges;

        seed = RandomSeed;
        void'($urandom(seed));
        use_timing(0);

        #1000;
        step = "power-up reset";
        pulse_reset();

        // hand-picked writes at every timing
        for (int timing = 0; timing < Timings; timing++) begin
            use_timing(timing);
            for (int i = 0; i < 8; i++)
                write_word(8'b1 << i, "walking one");
            for (int i = 0; i < 8; i++)
                write_word(~(8'b1 << i), "walking zero");
            write_word(8'h00, "write");
            write_word(8'hFF, "write");
            write_word(8'h55, "write");
            write_word(8'hAA, "write");
            write_word(8'h2A, "write");
            write_word(ResetWord, "write");
        end

        // frames of the wrong length
        for (int timing = 0; timing < Timings; timing++) begin
            use_timing(timing);
            write_word(8'h2A, "write");
            send_frame(64'b1100_000, 7, "0xC0 without its last edge");
            send_frame({55'd0, 8'h15, 1'b0}, 9, "0x15 and a ninth edge");
            send_frame({40'd0, {3{8'hA5}}}, 24, "0xA5 three times");
            send_frame({48'd0, 8'h3C, 8'h3C}, 16, "0x3C twice");
            send_frame(64'd0, 0, "no edges");
            send_frame(64'b1, 1, "1 edge");
            send_frame(random_stream(), 7, "7 edges");
            send_frame(random_stream(), 9, "9 edges");
            send_frame(random_stream(), 24, "24 edges");
        end

        // cs_n glitches and sclk edges with cs_n high
        for (int timing = 0; timing < Timings; timing++) begin
            use_timing(timing);
            write_word(random_word(), "write");
            for (int split = 1; split < 8; split++)
                glitch_frame(random_word(), split);
            idle_glitch();
            deselected_edges(5);
            send_frame(random_stream(), 3, "3 edges after 5 with cs_n high");
            deselected_edges(8);
            write_word(random_word(), "write after 8 edges with cs_n high");
        end

        // reset at every point of a frame
        use_timing(0);
        reset_sweep();
        use_timing(1);
        reset_sweep();

        // reset inside a frame that carries on for the rest of its edges
        use_timing(0);
        write_word(8'h5A, "write");
        step = "reset after 4 edges, frame carried on";
        open_frame();
        for (int i = 0; i < 4; i++) begin
            rise(1'b0);
            fall();
        end
        #(ResetRecovery);
        pulse_reset();
        for (int i = 0; i < 4; i++) begin
            rise(1'b1);
            fall();
        end
        close_frame();
        #(lead_time);
        check_word(ResetWord, "after the frame");
        write_word(random_word(), "after reset");

        // fixed-seed random writes and frames of any length
        for (int i = 0; i < RandomWrites; i++) begin
            use_timing($urandom_range(Timings - 1, 0));
            write_word(8'($urandom_range(255, 0)), "random write");
        end
        for (int i = 0; i < RandomFrames; i++) begin
            use_timing($urandom_range(Timings - 1, 0));
            case ($urandom_range(3, 0))
                0, 1: edges = 8;
                2: edges = $urandom_range(10, 0);
                default: edges = $urandom_range(40, 11);
            endcase
            stream = random_stream();
            send_frame(stream, edges, $sformatf("random frame of %0d edges", edges));
        end

        // The figures mean nothing if the model never ran.
        step = "end";
        if (checks < 2 * frames)
            fail($sformatf("%0d output checks for %0d frames", checks, frames));

        $display("frames %0d, output checks %0d", frames, checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
