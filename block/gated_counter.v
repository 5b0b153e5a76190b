// Eight-bit counter whose state is held in a scan chain of ovrgen retention flip-flops.
module gated_counter (
  input        CLK,
  input        CLEAR,
  input        A,
  input        B,
  input        RESTORE,
  input        SLEEP,
  input        SI,
  output       SO,
  output [7:0] COUNT
);

  wire [7:0] q;
  wire [7:0] d;
  wire [8:0] chain;
  wire [7:1] carry;
  wire [7:1] sum;

  // ALWAYS-ON CONTROLS
  // The headers on sleep_aon are placed by the flow after floorplan.
  (* keep *) wire b_aon;
  (* keep *) wire restore_aon;
  (* keep *) wire sleep_aon;

  (* keep *) ovr_aonbuf_1 u_b_buf       (.A(B),       .X(b_aon));
  (* keep *) ovr_aonbuf_1 u_restore_buf (.A(RESTORE), .X(restore_aon));
  (* keep *) ovr_aonbuf_1 u_sleep_buf   (.A(SLEEP),   .X(sleep_aon));

  // INCREMENT AND CLEAR
  assign carry[1] = q[0];

  sg13g2_nor2_1 u_d0 (.A(CLEAR), .B(q[0]), .Y(d[0]));

  genvar bit_index;
  generate
    for (bit_index = 1; bit_index < 8; bit_index = bit_index + 1) begin : g_bit
      sg13g2_xor2_1  u_sum (.A(q[bit_index]), .B(carry[bit_index]), .X(sum[bit_index]));
      sg13g2_nor2b_1 u_d   (.A(CLEAR), .B_N(sum[bit_index]), .Y(d[bit_index]));
      if (bit_index < 7) begin : g_carry
        sg13g2_and2_1 u_carry (.A(carry[bit_index]), .B(q[bit_index]), .X(carry[bit_index + 1]));
      end
    end
  endgenerate

  // STATE
  assign chain[0] = SI;

  generate
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : g_state
      (* keep *) ovr_srdff_1 u_state (
        .CLK(CLK),
        .D(d[bit_index]),
        .SI(chain[bit_index]),
        .A(A),
        .B(b_aon),
        .RESTORE(restore_aon),
        .Q(q[bit_index]),
        .SO(chain[bit_index + 1])
      );
    end
  endgenerate

  assign SO = chain[8];
  assign COUNT = q;

endmodule
