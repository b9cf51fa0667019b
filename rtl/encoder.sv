module encoder (
    input  logic        done,
    input  logic        rst_n,
    input  logic [32:1] t,
    output logic [4:0]  code,
    output logic        over
);

  logic [32:1] captured;
  logic [33:0] padded;
  logic [32:1] filtered;
  logic [5:0]  count;

  always_ff @(posedge done or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= t;
  end

  // a one below T[1], a zero above T[32]
  assign padded = {1'b0, captured, 1'b1};

  // bubble filter
  always_comb begin
    for (int k = 1; k <= 32; k++) begin
      filtered[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1]) | (padded[k-1] & padded[k+1]);
    end
  end

  // ones count, 32 is overflow
  always_comb begin
    count = '0;
    for (int k = 1; k <= 32; k++) count = count + 6'(filtered[k]);
  end

  // no output register: DONE rises once a hit, so a second register on it would hold each code
  // until the next hit. CODE and OVER settle after the DONE edge that captured T.
  assign {over, code} = count;

endmodule
