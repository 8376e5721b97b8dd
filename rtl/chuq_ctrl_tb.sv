// ----------------------------------------------------------------------
// chuq_ctrl_tb.sv  self-checking bench of the select decoder
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module chuq_ctrl_tb;

    localparam int RESET_SAMPLES = 11;
    localparam int SETTLE_NS     = 5;

    logic [1:0] sel = 2'b00;

    wire en_i, en_ib, en_q, en_qb, en_s, en_sb;

    chuq_ctrl dut (
        .sel   (sel),
        .en_i  (en_i),
        .en_ib (en_ib),
        .en_q  (en_q),
        .en_qb (en_qb),
        .en_s  (en_s),
        .en_sb (en_sb)
    );

    wire [5:0] outputs = {en_i, en_ib, en_q, en_qb, en_s, en_sb};

    int checks   = 0;
    int failures = 0;

    // ==================================================================
    // Reference decode
    // ==================================================================

    function automatic logic [5:0] expected(input logic [1:0] code);
        logic i_on, q_on, s_on;
        case (code)
            2'd0:    {i_on, q_on, s_on} = 3'b000;
            2'd1:    {i_on, q_on, s_on} = 3'b100;
            2'd2:    {i_on, q_on, s_on} = 3'b010;
            2'd3:    {i_on, q_on, s_on} = 3'b001;
            default: {i_on, q_on, s_on} = 3'bxxx;
        endcase
        return {i_on, !i_on, q_on, !q_on, s_on, !s_on};
    endfunction

    // ==================================================================
    // Checks
    // ==================================================================

    function automatic string pin_name(input int index);
        string names [6] = '{"en_i", "en_ib", "en_q", "en_qb", "en_s", "en_sb"};
        return names[5 - index];
    endfunction

    task automatic compare(input string phase);
        logic [5:0] want;
        want = expected(sel);
        for (int index = 5; index >= 0; index--) begin
            checks++;
            if (outputs[index] !== want[index]) begin
                failures++;
                $display("chuq_tb fail %s t=%0t sel=%b %s=%b want %b",
                         phase, $realtime, sel, pin_name(index), outputs[index], want[index]);
            end
        end
    endtask

    // An output that turns unknown between samples is a failure too. At
    // time zero every net starts unknown, so only later events count.
    always @(outputs) begin
        if ($realtime > 0 && $isunknown(outputs)) begin
            failures++;
            $display("chuq_tb fail unknown t=%0t sel=%b outputs=%b", $realtime, sel, outputs);
        end
    end

    // ==================================================================
    // Stimulus
    // ==================================================================

    initial begin
        $timeformat(-9, 3, "ns", 0);

        // reset, SEL held low from time zero
        #1ps compare("reset");
        for (int sample = 1; sample < RESET_SAMPLES; sample++) begin
            #1 compare("reset");
        end

        // every ordered pair of distinct codes
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from == to) continue;
                sel = from[1:0];
                #SETTLE_NS compare("from");
                sel = to[1:0];
                #SETTLE_NS compare("to");
            end
        end

        $display("chuq_tb checks %0d", checks);
        $display("chuq_tb failures %0d", failures);
        $finish(0);
    end

endmodule
