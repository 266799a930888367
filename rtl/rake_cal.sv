`timescale 1ns / 1ps

module rake_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    output logic       cal,
    output logic [5:0] code,
    output logic       done,
    output logic       sat
);

  localparam int RING_UP = 8;
  localparam int STEP = 19;

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    FINISHED
  } state_t;

  logic       arm;
  logic [1:0] release_sync;
  logic       rst_n;
  logic [1:0] cmp_sync;
  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic [4:0] votes;
  logic [4:0] total;
  logic [5:0] decided;

  assign arm = en & ready;

  // asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge arm) begin
    if (!arm) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_n = release_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  // cmp_sync[1] now holds the sample that cmp_sync[0] took one edge earlier
  assign total = votes + {4'd0, cmp_sync[1]};

  always_comb begin
    decided = code;
    if (total >= 5'd9) decided[bit_index] = 1'b0;
    if (bit_index == 3'd0 && decided == 6'd0) decided = 6'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT;
      count     <= '0;
      bit_index <= 3'd5;
      votes     <= '0;
      code      <= 6'd32;
      done      <= 1'b0;
      sat       <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 5'd1;
          if (count == RING_UP - 1) begin
            state <= SEARCH;
            count <= '0;
          end
        end

        SEARCH: begin
          count <= count + 5'd1;
          if (count >= 5'd3) votes <= total;
          if (count == STEP - 1) begin
            count <= '0;
            votes <= '0;
            code  <= decided;
            if (bit_index == 3'd0) begin
              state <= FINISHED;
              done  <= 1'b1;
              sat   <= (decided == 6'd1) || (decided == 6'd63);
            end else begin
              bit_index <= bit_index - 3'd1;
              code[bit_index-3'd1] <= 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign cal = rst_n & ~done;

endmodule
