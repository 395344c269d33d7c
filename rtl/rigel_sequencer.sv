// ==============================================================================
//  rigel_sequencer.sv  Wake-up sequencer of the rigel-drive macro
// ==============================================================================

`timescale 1ns / 1ps

module rigel_sequencer #(
    parameter int unsigned HOLD_CYCLES = 6
) (
    input  logic clk,
    input  logic en,
    output logic run_bias,
    output logic run_output,
    output logic ready
);

    localparam int unsigned COUNT_BITS = $clog2(HOLD_CYCLES + 1);

    logic [1:0]            enable_sync;
    logic [COUNT_BITS-1:0] hold_count;

    // en is the asynchronous reset, so a falling en clears every output at once
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            enable_sync <= '0;
            run_bias    <= 1'b0;
            hold_count  <= '0;
            run_output  <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            run_bias    <= enable_sync[1];
            if (run_bias && !run_output) begin
                if (hold_count == COUNT_BITS'(HOLD_CYCLES - 1)) run_output <= 1'b1;
                else hold_count <= hold_count + 1'b1;
            end
        end
    end

    assign ready = run_output;

endmodule
