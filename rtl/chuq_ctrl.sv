// ----------------------------------------------------------------------
// chuq_ctrl.sv  detector select decoder
// ----------------------------------------------------------------------

module chuq_ctrl (
    input  logic [1:0] sel,
    output logic       en_i,
    output logic       en_ib,
    output logic       en_q,
    output logic       en_qb,
    output logic       en_s,
    output logic       en_sb
);

    // SEL 00 selects no detector
    always_comb begin
        en_i = (sel == 2'b01);
        en_q = (sel == 2'b10);
        en_s = (sel == 2'b11);
    end

    assign en_ib = ~en_i;
    assign en_qb = ~en_q;
    assign en_sb = ~en_s;

endmodule
