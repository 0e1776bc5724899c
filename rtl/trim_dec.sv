module trim_dec (
  input  logic [1:0] BAND,
  input  logic [2:0] FINE,
  input  logic [1:0] TAIL,
  output logic [1:0] CB,
  output logic [8:0] FE,
  output logic [1:0] TE
);

  logic select_low;
  logic select_mid;
  logic select_high;

  // channel select, reserved code 11 decodes as 01
  assign select_low  = BAND == 2'b00;
  assign select_mid  = BAND[0];
  assign select_high = BAND == 2'b10;

  // coarse bank, thermometer coded
  assign CB[0] = ~select_high;
  assign CB[1] = select_low;

  // fine banks
  assign FE[2:0] = select_low  ? FINE : 3'b000;
  assign FE[5:3] = select_mid  ? FINE : 3'b000;
  assign FE[8:6] = select_high ? FINE : 3'b000;

  assign TE = TAIL;

endmodule
