// Serial test controller of peal4c. The host shifts an 8-bit frame
// (settle, test_en, code[5:0]) in MSB first on the rising edge of sclk while
// cs_n is low, and the frame becomes the word in force at the rising edge of
// cs_n only if exactly 8 sclk edges arrived. sdo returns the word that was in
// force when cs_n fell, MSB first, changing on the falling edge of sclk.

`timescale 1ns / 1ps

module ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    input  logic       rst_n,
    output logic       sdo,
    output logic [5:0] code,
    output logic       test_en,
    output logic       settle
);

    // settle 1, test_en 0, code 5
    localparam logic [7:0] ResetWord = 8'b1000_0101;

    // The edge count saturates here, so a frame of 24 edges never reads as 8.
    localparam logic [3:0] CountLimit = 4'd9;

    logic [7:0] shift;
    logic [3:0] edge_count;
    logic       frame_parity;
    logic       shift_parity;
    logic       readback_parity;
    logic       readback_bit;
    logic       frame_open;

    // Timing between the two clocks
    // cs_n clocks the output latch and gates the sclk flops. The host must
    // keep sclk low from before each edge of cs_n until after it, so that
    // edge_count, shift and shift_parity are stable when cs_n rises and
    // frame_parity is stable when sclk next rises.

    // Frame tracking
    // frame_parity toggles at each cs_n rise that closes a frame with edges
    // in it, and the first sclk edge of the next frame copies it into
    // shift_parity. A frame is open while the two agree. We use this instead
    // of clearing the counter from cs_n, because that clear would race the
    // latch at the same edge. Reset leaves the two unequal.
    assign frame_open = shift_parity == frame_parity;

    // Shift register and edge counter
    // The first edge of a frame shifts the word in force instead of the old
    // contents, which reads back the same as loading it at the fall of cs_n.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift        <= '0;
            edge_count   <= '0;
            shift_parity <= 1'b1;
        end else if (!cs_n) begin
            if (frame_open) begin
                shift <= {shift[6:0], sdi};
                if (edge_count != CountLimit)
                    edge_count <= edge_count + 4'd1;
            end else begin
                shift        <= {test_en, code, sdi};
                edge_count   <= 4'd1;
                shift_parity <= frame_parity;
            end
        end
    end

    // Readback
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            readback_parity <= 1'b1;
            readback_bit    <= 1'b0;
        end else if (!cs_n) begin
            readback_parity <= shift_parity;
            readback_bit    <= shift[7];
        end
    end

    assign sdo = (readback_parity == frame_parity) ? readback_bit : settle;

    // Output latch
    always_ff @(posedge cs_n or negedge rst_n) begin
        if (!rst_n) begin
            {settle, test_en, code} <= ResetWord;
            frame_parity            <= 1'b0;
        end else if (frame_open) begin
            if (edge_count == 4'd8)
                {settle, test_en, code} <= shift;
            frame_parity <= !frame_parity;
        end
    end

endmodule
