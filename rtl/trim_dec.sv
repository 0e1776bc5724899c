module trim_dec (
  input  logic [1:0]  BAND,
  input  logic [6:0]  FINE,
  input  logic [1:0]  TAIL,
  output logic [1:0]  CB,
  output logic [20:0] FE,
  output logic [1:0]  TE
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

  // fine banks, seven bits a channel
  assign FE[6:0]   = FINE & {7{select_low}};
  assign FE[13:7]  = FINE & {7{select_mid}};
  assign FE[20:14] = FINE & {7{select_high}};

  assign TE = TAIL;

endmodule
