// Token-passing testbench for kr408_block, on whichever netlist scripts/block_sim.sh compiles.
`timescale 1ns/1ps

module tb_pipeline;

    localparam integer TOKENS = 10;
    localparam real HALF_PERIOD = 5.0;
    localparam real GATE_SLACK = 0.5;  // ns the gate may still move y4 after CK falls
    localparam [4:0] EMPTY = 5'b10101;  // y0..y4 of the empty pipeline

    reg req_in = 1'b0;
    reg ack_in = 1'b0;
    reg CK = 1'b1;
    wire ack_out, req_out;

    kr408_block dut (
        .req_in(req_in),
        .ack_out(ack_out),
        .req_out(req_out),
        .ack_in(ack_in),
        .CK(CK)
    );

    reg running = 1'b0;
    integer timeout_cycles;
    integer cycles = 0;
    integer sent = 0;
    integer accepted = 0;
    integer arrived = 0;
    integer send_cycle [0:TOKENS-1];
    integer longest = 0;
    integer gate_holds = 0;
    realtime last_fall = 0.0;

    wire [4:0] stages = {dut.y0, dut.y1, dut.y2, dut.y3, dut.y4};

    task automatic fail(input string reason);
        begin
            $display("PIPELINE FAIL: %s", reason);
            $fatal(1);
        end
    endtask

    task automatic check_level(input string name, input value);
        if (value !== 1'b0 && value !== 1'b1)
            fail($sformatf("%s is %b at %.3f ns", name, value, $realtime));
    endtask

    function automatic real producer_delay(input integer token);
        case (token % 10)
            0: producer_delay = 0.8;
            1: producer_delay = 2.5;
            2: producer_delay = 0.4;
            3: producer_delay = 6.0;
            4: producer_delay = 1.2;
            5: producer_delay = 0.3;
            6: producer_delay = 9.0;
            7: producer_delay = 0.6;
            8: producer_delay = 3.5;
            default: producer_delay = 0.5;
        endcase
    endfunction

    function automatic real consumer_delay(input integer token);
        case (token % 10)
            0: consumer_delay = 7.0;
            1: consumer_delay = 2.0;
            2: consumer_delay = 12.0;
            3: consumer_delay = 4.5;
            4: consumer_delay = 1.0;
            5: consumer_delay = 15.0;
            6: consumer_delay = 3.0;
            7: consumer_delay = 8.0;
            8: consumer_delay = 0.9;
            default: consumer_delay = 5.5;
        endcase
    endfunction

    // RESET
    // The block has no reset network, and every C-element starts at x. As a stand-in for that network the
    // acknowledge nets are forced for 5 ns so that each stage computes the empty pipeline. After the
    // release nothing is forced and every stage holds, because its inputs differ. From then on only the
    // circuit moves the pipeline.
    initial begin
        if (!$value$plusargs("timeout_cycles=%d", timeout_cycles))
            timeout_cycles = 10;
        if (timeout_cycles < 1)
            fail($sformatf("timeout_cycles must be at least 1, got %0d", timeout_cycles));

        force dut.ack0 = 1'b0;
        force dut.ack1 = 1'b1;
        force dut.ack2 = 1'b0;
        force dut.ack3 = 1'b1;
        force dut.ack4 = 1'b0;
        #5;
        release dut.ack0;
        release dut.ack1;
        release dut.ack2;
        release dut.ack3;
        release dut.ack4;
        #1;

        if (stages !== EMPTY)
            fail($sformatf("y0..y4 are %b after the reset, expected %b", stages, EMPTY));
        running = 1'b1;
        check_levels();
    end

    // LEVEL CHECKS
    task automatic check_levels;
        begin
            check_level("y0", dut.y0);
            check_level("y1", dut.y1);
            check_level("y2", dut.y2);
            check_level("y3", dut.y3);
            check_level("y4", dut.y4);
            check_level("ack0", dut.ack0);
            check_level("ack1", dut.ack1);
            check_level("ack2", dut.ack2);
            check_level("ack3", dut.ack3);
            check_level("ack4", dut.ack4);
            check_level("req_in", req_in);
            check_level("ack_out", ack_out);
            check_level("req_out", req_out);
            check_level("ack_in", ack_in);
            check_level("CK", CK);
        end
    endtask

    always @(dut.y0, dut.y1, dut.y2, dut.y3, dut.y4, dut.ack0, dut.ack1, dut.ack2, dut.ack3, dut.ack4,
             req_in, ack_out, req_out, ack_in, CK)
        if (running)
            check_levels();

    // CLOCK
    initial begin
        wait (running);
        forever #HALF_PERIOD CK = ~CK;
    end

    always @(negedge CK)
        last_fall = $realtime;

    // A token waits at the gate when the last stage's inputs agree and its output has not followed.
    always @(posedge CK) begin
        cycles = cycles + 1;
        if (dut.y3 === dut.ack4 && dut.y4 === dut.y3)
            gate_holds = gate_holds + 1;
        if (arrived < sent && cycles - send_cycle[arrived] > timeout_cycles)
            fail($sformatf("token %0d did not reach req_out within %0d clock cycles", arrived + 1,
                           timeout_cycles));
        if (cycles > (TOKENS + 2) * (timeout_cycles + 2))
            fail($sformatf("simulation ran for %0d clock cycles", cycles));
    end

    // PRODUCER
    initial begin
        wait (running);
        while (sent < TOKENS) begin
            wait (ack_out === req_in);
            #(producer_delay(sent));
            if (ack_out !== req_in)
                fail($sformatf("ack_out moved before token %0d was sent", sent + 1));
            send_cycle[sent] = cycles;
            sent = sent + 1;
            req_in = ~req_in;
        end
    end

    always @(ack_out)
        if (running) begin
            accepted = accepted + 1;
            if (accepted > sent)
                fail($sformatf("ack_out moved %0d times for %0d tokens", accepted, sent));
        end

    // CONSUMER
    initial begin
        wait (running);
        forever begin
            wait (ack_in === req_out);
            #(consumer_delay(arrived));
            ack_in = ~req_out;
        end
    end

    // ARRIVALS
    always @(req_out)
        if (running) begin
            if (arrived >= sent)
                fail($sformatf("req_out moved %0d times for %0d tokens", arrived + 1, sent));
            if (cycles - send_cycle[arrived] > longest)
                longest = cycles - send_cycle[arrived];
            arrived = arrived + 1;
        end

    always @(dut.y4)
        if (running && CK !== 1'b1 && $realtime - last_fall > GATE_SLACK)
            fail($sformatf("y4 moved at %.3f ns while CK was low", $realtime));

    // DRAIN
    initial begin
        wait (running);
        wait (sent == TOKENS && arrived == TOKENS);
        wait (ack_in !== req_out);
        repeat (3) @(posedge CK);
        #1;

        if (ack_out !== req_in)
            fail("the pipeline did not accept the last token");
        if (stages !== (EMPTY ^ {5{TOKENS[0]}}))
            fail($sformatf("y0..y4 are %b at the end, expected the empty pipeline %b", stages,
                           EMPTY ^ {5{TOKENS[0]}}));
        if (req_in === dut.ack0 || dut.y0 === dut.ack1 || dut.y1 === dut.ack2 || dut.y2 === dut.ack3
            || dut.y3 === dut.ack4)
            fail("a stage is still enabled at the end");
        if (gate_holds == 0)
            fail("no token waited for CK, so the clock gate was not exercised");

        $display("longest latency %0d clock cycles (limit %0d), %0d tokens held by the clock gate", longest,
                 timeout_cycles, gate_holds);
        $display("PIPELINE PASS: %0d tokens", TOKENS);
        $finish(0);
    end

endmodule
