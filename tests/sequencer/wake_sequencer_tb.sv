`timescale 1ns / 1ps

module wake_sequencer_tb;

    parameter int RESET_CYCLES = 60;
    parameter int CLEAR_CYCLES = 20;
    parameter int BOOST_CYCLES = 60;
    parameter int READY_CYCLES = 60;

    localparam realtime PERIOD = 100.0;
    localparam realtime TOLERANCE = 5.0;

    logic clk = 1'b1;
    logic en = 1'bx;
    logic clock_running = 1'b0;
    logic reset_seen = 1'b0;
    wire bias_on;
    wire csa_rst;
    wire csa_clear;
    wire boost;
    wire ready;
    wire [4:0] outputs = {bias_on, csa_rst, csa_clear, boost, ready};

    int failures = 0;
    int reset_unknowns = 0;
    int gated_edges = 0;
    int bias_rises, rst_falls, clear_falls, boost_rises, boost_falls, ready_rises, output_changes;
    realtime en_rise, bias_rise, rst_fall, clear_fall, boost_rise, boost_fall, ready_rise;

    // the mapped netlist keeps only the default counts
`ifdef MAPPED_NETLIST
    wake_sequencer dut (
`else
    wake_sequencer #(
        .RESET_CYCLES(RESET_CYCLES),
        .CLEAR_CYCLES(CLEAR_CYCLES),
        .BOOST_CYCLES(BOOST_CYCLES),
        .READY_CYCLES(READY_CYCLES)
    ) dut (
`endif
        .clk      (clk),
        .en       (en),
        .bias_on  (bias_on),
        .csa_rst  (csa_rst),
        .csa_clear(csa_clear),
        .boost    (boost),
        .ready    (ready)
    );

    // clock
    initial forever begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // monitors
    always @(posedge dut.gated_clk)
        gated_edges++;

    always @(posedge bias_on) begin
        bias_rises++;
        bias_rise = $realtime;
    end

    always @(negedge csa_rst) begin
        rst_falls++;
        rst_fall = $realtime;
    end

    always @(negedge csa_clear) begin
        clear_falls++;
        clear_fall = $realtime;
    end

    always @(posedge boost) begin
        boost_rises++;
        boost_rise = $realtime;
    end

    always @(negedge boost) begin
        boost_falls++;
        boost_fall = $realtime;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_rise = $realtime;
    end

    // $isunknown of a concatenation is always 1 in Icarus 13, so x is found by reduction
    always @(outputs) begin
        output_changes++;
        if (reset_seen && (^outputs) === 1'bx) begin
            reset_unknowns++;
            $display("UNKNOWN at %t: outputs %b", $realtime, outputs);
        end
    end

    // checks
    task automatic check(input string what, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic check_time(input string what, input realtime measured, input realtime expected);
        if (measured < expected - TOLERANCE || measured > expected + TOLERANCE) begin
            failures++;
            $display("FAIL at %t: %s took %0.1f ns, expected %0.1f ns", $realtime, what, measured, expected);
        end
    endtask

    task automatic check_outputs(input string what, input logic [4:0] expected);
        if ((^outputs) === 1'bx)
            reset_unknowns++;
        check($sformatf("%s: outputs %b, expected %b", what, outputs, expected), outputs === expected);
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    task automatic stop_clock(input logic level);
        wait (clk === level);
        clock_running = 1'b0;
    endtask

    task automatic clear_edges();
        bias_rises = 0;
        rst_falls = 0;
        clear_falls = 0;
        boost_rises = 0;
        boost_falls = 0;
        ready_rises = 0;
    endtask

    // en rises offset ns after a rising clock edge
    task automatic raise_en(input realtime offset);
        @(posedge clk);
        #(offset);
        clear_edges();
        en = 1'b1;
        en_rise = $realtime;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic drop_en(input string what, input realtime offset);
        #(offset);
        en = 1'b0;
        #(TOLERANCE);
        check_outputs({what, ", just after en fell"}, 5'b01100);
    endtask

    task automatic check_quiet(input string what, input int cycles, input logic [4:0] expected);
        int edges_before;
        int changes_before;
        edges_before = gated_edges;
        changes_before = output_changes;
        wait_cycles(cycles);
        check({what, ": gated clock toggled"}, gated_edges == edges_before);
        check({what, ": an output moved"}, output_changes == changes_before);
        check_outputs(what, expected);
    endtask

    task automatic run_sequence(input string what, input realtime offset);
        int waited;
        raise_en(offset);
        waited = 0;
        while (ready !== 1'b1 && waited < RESET_CYCLES + BOOST_CYCLES + READY_CYCLES + 10) begin
            @(posedge clk);
            waited++;
        end
        #(TOLERANCE);
        check({what, ": ready never rose"}, ready === 1'b1);
        check({what, ": bias_on did not rise once"}, bias_rises == 1);
        check({what, ": csa_rst did not fall once"}, rst_falls == 1);
        check({what, ": csa_clear did not fall once"}, clear_falls == 1);
        check({what, ": boost did not pulse once"}, boost_rises == 1 && boost_falls == 1);
        check({what, ": ready did not rise once"}, ready_rises == 1);
        check({what, ": en to bias_on outside one to two periods"},
              bias_rise - en_rise > PERIOD && bias_rise - en_rise <= 2 * PERIOD + TOLERANCE);
        check_time({what, ": bias_on to csa_clear fall"}, clear_fall - bias_rise, CLEAR_CYCLES * PERIOD);
        check_time({what, ": bias_on to csa_rst fall"}, rst_fall - bias_rise, RESET_CYCLES * PERIOD);
        check_time({what, ": csa_rst fall to boost rise"}, boost_rise - rst_fall, 0.0);
        check_time({what, ": boost width"}, boost_fall - boost_rise, BOOST_CYCLES * PERIOD);
        check_time({what, ": boost fall to ready"}, ready_rise - boost_fall, READY_CYCLES * PERIOD);
        check_outputs({what, ", ready"}, 5'b10001);
    endtask

    task automatic check_phase_drop(input string what, input int cycles, input logic [4:0] expected);
        raise_en(10.0);
        wait_cycles(cycles);
        #(TOLERANCE);
        check_outputs({what, ", before en fell"}, expected);
        drop_en(what, 32.0);
        check_quiet({what, ", after en fell"}, 10, 5'b01100);
        run_sequence({what, ", next wake-up"}, 60.0);
        en = 1'b0;
        wait_cycles(2);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with the clock stopped high and every flop unknown
        #(3 * PERIOD);
        en = 1'b0;
        #(TOLERANCE);
        reset_seen = 1'b1;
        check_outputs("en low, clock stopped high", 5'b01100);

        // clock stopped low
        #(PERIOD);
        clk = 1'b0;
        #(PERIOD);
        check_outputs("en low, clock stopped low", 5'b01100);

        // power-down with the clock running
        start_clock();
        wait_cycles(2);
        check_quiet("power-down", 30, 5'b01100);

        // wake-up, en rising while clk is high and while it is low
        run_sequence("wake-up, clk high", 10.0);
        check_quiet("ready", 30, 5'b10001);
        drop_en("en dropped once ready, at a clock edge", 0.0);
        check_quiet("power-down after ready", 10, 5'b01100);
        run_sequence("wake-up, clk low", 60.0);
        drop_en("en dropped once ready, clk high", 23.0);

        // en dropped in each phase
        wait_cycles(3);
        check_phase_drop("en dropped before bias_on", 1, 5'b01100);
        check_phase_drop("en dropped while clearing", CLEAR_CYCLES / 2 + 2, 5'b11100);
        check_phase_drop("en dropped in reset after the clear",
                         (CLEAR_CYCLES + RESET_CYCLES) / 2 + 2, CLEAR_CYCLES < RESET_CYCLES ? 5'b11000 : 5'b10010);
        check_phase_drop("en dropped in boost", RESET_CYCLES + BOOST_CYCLES / 2 + 2, 5'b10010);
        check_phase_drop("en dropped while settling",
                         RESET_CYCLES + BOOST_CYCLES + (READY_CYCLES + 1) / 2 + 1, 5'b10000);

        // en dropped with the clock stopped
        raise_en(10.0);
        wait_cycles(RESET_CYCLES + 2);
        stop_clock(1'b1);
        drop_en("en dropped with the clock stopped", 20.0);
        #(10 * PERIOD);
        check_outputs("en low, clock stopped after wake-up", 5'b01100);
        start_clock();
        check_quiet("power-down, clock restarted", 10, 5'b01100);

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(50 * (RESET_CYCLES + BOOST_CYCLES + READY_CYCLES + 20) * PERIOD);
        $display("FAIL: the testbench timed out");
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
