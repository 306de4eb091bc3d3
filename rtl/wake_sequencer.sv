`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int RESET_CYCLES = 60,
    parameter int CLEAR_CYCLES = 20,
    parameter int BOOST_CYCLES = 60,
    parameter int READY_CYCLES = 60
) (
    input  logic clk,
    input  logic en,
    output logic bias_on,
    output logic csa_rst,
    output logic csa_clear,
    output logic boost,
    output logic ready
);

    localparam int LONGEST = RESET_CYCLES > BOOST_CYCLES
        ? (RESET_CYCLES > READY_CYCLES ? RESET_CYCLES : READY_CYCLES)
        : (BOOST_CYCLES > READY_CYCLES ? BOOST_CYCLES : READY_CYCLES);
    localparam int COUNT_BITS = LONGEST > 1 ? $clog2(LONGEST) : 1;

    if (RESET_CYCLES < 1 || BOOST_CYCLES < 1 || READY_CYCLES < 1 || CLEAR_CYCLES < 1)
        $error("every cycle count must be at least 1");
    if (CLEAR_CYCLES > RESET_CYCLES)
        $error("the clear must end within the reset");

    logic gated_clk;
    logic en_meta;
    logic en_sync;
    logic released;
    logic cleared;
    logic [COUNT_BITS-1:0] count;

    // clock gate
    // en enables the gate without synchronisation, so a late edge of en can give one runt pulse, and
    // only en_meta can change on it because every other flop holds its cleared value until en_sync rises.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en & ~ready),
        .GCLK(gated_clk)
    );

    // enable synchroniser
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end

    // reset, boost and settling phases
    always_ff @(posedge gated_clk or negedge en)
        if (!en) begin
            count    <= '0;
            cleared  <= 1'b0;
            released <= 1'b0;
            boost    <= 1'b0;
            ready    <= 1'b0;
        end else if (en_sync && !ready) begin
            if (!released) begin
                if (count == COUNT_BITS'(CLEAR_CYCLES - 1))
                    cleared <= 1'b1;
                if (count == COUNT_BITS'(RESET_CYCLES - 1)) begin
                    count    <= '0;
                    released <= 1'b1;
                    boost    <= 1'b1;
                end else begin
                    count <= count + 1'b1;
                end
            end else if (boost) begin
                if (count == COUNT_BITS'(BOOST_CYCLES - 1)) begin
                    count <= '0;
                    boost <= 1'b0;
                end else begin
                    count <= count + 1'b1;
                end
            end else begin
                if (count == COUNT_BITS'(READY_CYCLES - 1))
                    ready <= 1'b1;
                else
                    count <= count + 1'b1;
            end
        end

    assign bias_on = en_sync;
    assign csa_rst = ~released;
    assign csa_clear = ~cleared;

endmodule
