// highest set bit of a quotient, 63 when there is none
function automatic logic [5:0] top_bit(input logic [39:0] quotient);
  top_bit = 6'd63;
  for (int i = 0; i < 40; i++)
    if (quotient[i]) top_bit = 6'(i);
endfunction

// gain code {e, m} of a quotient with the given fraction bits: m rounded half up to 5 bits, value m * 2^(e - 10)
function automatic logic [8:0] gain_code(input logic [39:0] quotient, input logic [5:0] top, input logic [5:0] fraction);
  int          exponent;
  int          shift;
  logic [40:0] rounded;
  exponent = int'(top) - 4 - int'(fraction) + 10;
  if (top == 6'd63)
    gain_code = '0;
  else if (exponent < 0) begin
    shift     = int'(fraction) - 10;
    rounded   = (41'(quotient) + (41'd1 << (shift - 1))) >> shift;
    gain_code = {4'd0, rounded > 41'd31 ? 5'd31 : rounded[4:0]};
  end else begin
    shift   = int'(top) - 4;
    rounded = shift > 0 ? (41'(quotient) + (41'd1 << (shift - 1))) >> shift : 41'(quotient);
    if (rounded == 41'd32) begin
      rounded  = 41'd16;
      exponent = exponent + 1;
    end
    gain_code = exponent > 15 ? 9'h1ff : {4'(exponent), rounded[4:0]};
  end
endfunction
