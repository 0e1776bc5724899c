`timescale 1ns / 1ps

module trim_dec_tb;

  localparam int WORDS = 128;
  localparam int SETTLE_NS = 10;

  logic [1:0] band;
  logic [2:0] fine;
  logic [1:0] tail;
  wire  [1:0] cb;
  wire  [8:0] fe;
  wire  [1:0] te;

  trim_dec dut (
    .BAND(band),
    .FINE(fine),
    .TAIL(tail),
    .CB(cb),
    .FE(fe),
    .TE(te)
  );

  // channel of each BAND code, with the reserved code taken as the middle channel
  typedef enum {LOW, MID, HIGH} channel_t;

  function automatic channel_t channel_of(logic [1:0] code);
    case (code)
      2'b00:   return LOW;
      2'b01:   return MID;
      2'b10:   return HIGH;
      default: return MID;
    endcase
  endfunction

  // expected outputs as {CB, FE, TE}
  function automatic logic [12:0] expected(logic [1:0] band_code, logic [2:0] fine_code,
                                           logic [1:0] tail_code);
    logic [1:0] coarse;
    logic [8:0] enables;
    enables = '0;
    case (channel_of(band_code))
      LOW: begin
        coarse = 2'b11;
        enables[2:0] = fine_code;
      end
      MID: begin
        coarse = 2'b01;
        enables[5:3] = fine_code;
      end
      HIGH: begin
        coarse = 2'b00;
        enables[8:6] = fine_code;
      end
    endcase
    return {coarse, enables, tail_code};
  endfunction

  function automatic int unknown_bits(logic [12:0] value);
    int count = 0;
    foreach (value[i]) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  int failures = 0;
  int unknown_outputs = 0;
  int words = 0;
  logic [12:0] seen;

  initial begin
    // power-up: inputs float, then the first word is driven
    band = 'z;
    fine = 'z;
    tail = 'z;
    #SETTLE_NS;
    {band, fine, tail} = 7'b0;
    #SETTLE_NS;
    unknown_outputs += unknown_bits({cb, fe, te});

    // every input word, each from floating inputs
    for (int word = 0; word < WORDS; word++) begin
      {band, fine, tail} = 'z;
      #SETTLE_NS;
      {band, fine, tail} = word[6:0];
      #SETTLE_NS;
      seen = {cb, fe, te};
      unknown_outputs += unknown_bits(seen);
      if (seen !== expected(band, fine, tail)) begin
        failures++;
        $display("mismatch BAND=%b FINE=%b TAIL=%b: CB=%b FE=%b TE=%b, expected %b", band, fine,
                 tail, cb, fe, te, expected(band, fine, tail));
      end
      words++;
    end

    $display("words = %0d", words);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
