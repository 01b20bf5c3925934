// highest set bit of a quotient, 63 when there is none
function automatic logic [5:0] top_bit(input logic [39:0] quotient);
  top_bit = 6'd63;
  for (int i = 0; i < 40; i++)
    if (quotient[i]) top_bit = 6'(i);
endfunction

// the quotient shifted so that its top bit and the next are the mantissa's and the rounding bit
function automatic logic [5:0] top_bits(input logic [39:0] quotient, input logic [5:0] top, input logic [5:0] fraction);
  int shift;
  shift = int'(top) - 4 - int'(fraction) + 10 < 0 ? int'(fraction) - 10 : int'(top) - 4;
  top_bits = shift > 0 ? 6'(quotient >> (shift - 1)) : {quotient[4:0], 1'b0};
endfunction

// gain code {e, m} from the top bit and the shifted bits: m rounded half up to 5 bits, value m * 2^(e - 10)
function automatic logic [8:0] gain_pack(input logic [5:0] top, input logic [5:0] bits, input logic [5:0] fraction);
  int         exponent;
  logic [5:0] rounded;
  exponent = int'(top) - 4 - int'(fraction) + 10;
  rounded  = 6'(bits[5:1]) + 6'(bits[0]);
  if (top == 6'd63)
    gain_pack = '0;
  else if (exponent < 0)
    gain_pack = {4'd0, rounded > 6'd31 ? 5'd31 : rounded[4:0]};
  else begin
    if (rounded == 6'd32) begin
      rounded  = 6'd16;
      exponent = exponent + 1;
    end
    gain_pack = exponent > 15 ? 9'h1ff : {4'(exponent), rounded[4:0]};
  end
endfunction
