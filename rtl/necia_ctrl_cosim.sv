`timescale 1ns/1ps

// d_cosim maps instance pins to vector bits from the most significant down
module necia_ctrl_cosim (
  input  logic [3:0]  ins,
  output logic [13:0] outs
);

  logic       pd, clamp, dpm, strobe, iref_en, valid, ready;
  logic [6:0] code;

  necia_ctrl control (
    .clk(ins[3]), .rst_n(ins[2]), .sleep(ins[1]), .comp(ins[0]),
    .pd, .clamp, .dpm, .strobe, .iref_en, .code, .valid, .ready
  );

  assign outs = {pd, clamp, dpm, strobe, iref_en,
                 code[0], code[1], code[2], code[3], code[4], code[5], code[6],
                 valid, ready};

endmodule
