// full adders along a row
function automatic logic [95:0] add3_48(input logic [47:0] a, input logic [47:0] b, input logic [47:0] c);
  add3_48 = {(a & b | a & c | b & c) << 1, a ^ b ^ c};
endfunction

// Up to 16 rows as one carry-save tree into one two-input adder, unused rows zero. The tree is written
// out because yosys maps a sum of several terms to a ripple adder at its end.
function automatic logic [47:0] sum16_48(input logic [15:0][47:0] rows);
  logic [47:0] a [11];
  logic [47:0] b [8];
  logic [47:0] c [6];
  logic [47:0] d [4];
  logic [47:0] e [3];
  logic [47:0] f [2];
  for (int k = 0; k < 5; k++)
    {a[2*k+1], a[2*k]} = add3_48(rows[3*k], rows[3*k+1], rows[3*k+2]);
  a[10] = rows[15];
  for (int k = 0; k < 3; k++)
    {b[2*k+1], b[2*k]} = add3_48(a[3*k], a[3*k+1], a[3*k+2]);
  b[6] = a[9];
  b[7] = a[10];
  for (int k = 0; k < 2; k++)
    {c[2*k+1], c[2*k]} = add3_48(b[3*k], b[3*k+1], b[3*k+2]);
  c[4] = b[6];
  c[5] = b[7];
  for (int k = 0; k < 2; k++)
    {d[2*k+1], d[2*k]} = add3_48(c[3*k], c[3*k+1], c[3*k+2]);
  {e[1], e[0]} = add3_48(d[0], d[1], d[2]);
  e[2] = d[3];
  {f[1], f[0]} = add3_48(e[0], e[1], e[2]);
  sum16_48 = f[0] + f[1];
endfunction
