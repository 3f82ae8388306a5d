// zapla specification 13: a small hardened control block for the OpenROAD flow.
//
// A scrub sequencer: on `start` it requests the bus, waits for `ack` (with a timeout),
// walks an address counter through 16 words, checks each `err` bit and ends in DONE or FAULT.
//
// Next-state and output logic is a zapla PLA macro, zapla_block_fsm, built by `zapla build` from
// tests/cases/block_fsm.pla with TMR outputs: its zapla_tmrdff (one per output, clocked by clk)
// are the state register, and req/busy/done/fault leave it registered. The counters are glue in
// the rows: the address and timeout counters are plain registers (dfflibmap: zapla_dff), the
// error count is two zapla_tmrdff instanced in flow/block.v. Inputs enter through zapla_setf
// (SET filter), rst through zapla_inbuf, outputs leave through zapla_buf_2.
//
// A replica lane of the PLA's dynamic cells sits in the rows too, so that every zapla row cell is
// placed and routed at least once: a product line with no crosspoint (zapla_dlychain ->
// zapla_condeval -> zapla_pdrv, read through zapla_ifc) rises in every evaluation phase; a
// Blair-style line (zapla_pdrv_blair) does the same; an OR line with no crosspoint
// (zapla_outbuf) reads 0. They come out on rep[2:0] for a tester. The dynamic cells have no
// Liberty, so STA does not time this lane.
module block (
    input  clk,
    input  rst,
    input  start,
    input  ack,
    input  err,
    output req,
    output busy,
    output idle,
    output done,
    output fault,
    output [3:0] addr,
    output [3:0] id,       // constant block id: gives hilomap tie cells to place
    output [2:0] rep       // replica lane of the PLA's dynamic cells
);
    localparam IDLE = 3'd0, REQ = 3'd1, WAIT = 3'd2, SCRUB = 3'd3, CHECK = 3'd4,
               DONE = 3'd5, FAULT = 3'd6;

    // SET filters on the asynchronous inputs; rst (no pulse to lose) through an input buffer
    wire start_f, ack_f, err_f, rst_t;
    zapla_setf u_f_start (.A(start), .Y(start_f));
    zapla_setf u_f_ack   (.A(ack),   .Y(ack_f));
    zapla_setf u_f_err   (.A(err),   .Y(err_f));
    zapla_inbuf u_i_rst  (.A(rst), .XT(rst_t), .XC());

    reg [3:0] a;      // word address
    reg [3:0] tmo;    // ack timeout
    wire [1:0] nerr;  // errors seen, saturating (zapla_tmrdff)

    // flags for the PLA; nerr3 = nerr[1] & nerr[0] as MAJ3 with one input tied low
    wire nerr3;
    zapla_maj3 u_nerr3 (.A(nerr[0]), .B(nerr[1]), .C(1'b0), .Y(nerr3));
    wire tmo_full = &tmo;
    wire a_full = &a;

    // the PLA macro: IN = s2 s1 s0 rst start ack tmo afull nerr3, OUT = n2 n1 n0 req busy done
    // fault, registered at clk's rising edge by its zapla_tmrdff: OUT0..2 are the state
    wire [2:0] state;
    wire req_r, busy_r, done_r, fault_r;
    zapla_block_fsm u_pla (
        .IN0(state[2]), .IN1(state[1]), .IN2(state[0]), .IN3(rst_t), .IN4(start_f),
        .IN5(ack_f), .IN6(tmo_full), .IN7(a_full), .IN8(nerr3), .CLK(clk),
        .OUT0(state[2]), .OUT1(state[1]), .OUT2(state[0]),
        .OUT3(req_r), .OUT4(busy_r), .OUT5(done_r), .OUT6(fault_r));

    // counters, cleared in IDLE and by rst
    wire clr = rst_t || state == IDLE;
    always @(posedge clk) begin
        if (clr) begin
            a <= 4'd0; tmo <= 4'd0;
        end else begin
            if (state == WAIT) tmo <= tmo + 4'd1;
            if (state == CHECK) a <= a + 4'd1;
        end
    end
    reg [1:0] nerr_d;
    always @* begin
        nerr_d = nerr;
        if (clr) nerr_d = 2'd0;
        else if (state == SCRUB && err_f && !nerr3) nerr_d = nerr + 2'd1;
    end
    zapla_tmrdff u_e0 (.CLK(clk), .D(nerr_d[0]), .Q(nerr[0]));
    zapla_tmrdff u_e1 (.CLK(clk), .D(nerr_d[1]), .Q(nerr[1]));

    zapla_buf_2 u_o_req   (.A(req_r),   .X(req));
    zapla_buf_2 u_o_busy  (.A(busy_r),  .X(busy));
    zapla_inv_2 u_o_idle  (.A(busy_r),  .Y(idle));
    zapla_buf_2 u_o_done  (.A(done_r),  .X(done));
    zapla_buf_2 u_o_fault (.A(fault_r), .X(fault));
    genvar i;
    generate for (i = 0; i < 4; i = i + 1) begin : g_addr
        zapla_buf_2 u_o (.A(a[i]), .X(addr[i]));
    end endgenerate
    assign id = 4'b1010;

    // replica lane (see the header)
    wire clkd_b, cut, pl, pl_b, ol, rep_or;
    wire [2:0] rep_i;
    zapla_dlychain   u_r_dly  (.CLK(clk), .CLKD_B(clkd_b));
    zapla_condeval   u_r_ce   (.A(pl), .CLKD_B(clkd_b), .CUT(cut));
    zapla_pdrv       u_r_pd   (.A(pl), .CLK(clk), .CUT(cut));
    zapla_ifc        u_r_ifc  (.A(pl), .C(rep_i[0]));
    zapla_pdrv_blair u_r_pdb  (.A(pl_b), .CLK(clk));
    zapla_ifc        u_r_ifcb (.A(pl_b), .C(rep_i[1]));
    zapla_outbuf     u_r_ob   (.B(ol), .CLK(clk), .OUT(rep_i[2]));
    generate for (i = 0; i < 3; i = i + 1) begin : g_rep
        zapla_buf_1 u_o (.A(rep_i[i]), .X(rep[i]));
    end endgenerate
endmodule

// The PLA's dynamic cells have no Liberty (they are timed inside the macro's characterisation):
// black boxes for Yosys, with the ports of lef/zapla.lef.
(* blackbox *)
module zapla_pdrv (input CLK, input CUT, output A);
endmodule
(* blackbox *)
module zapla_pdrv_blair (input CLK, output A);
endmodule
(* blackbox *)
module zapla_outbuf (input CLK, output B, output OUT);
endmodule
