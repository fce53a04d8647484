// Testbench of nowvane_ip that replays a register script given by +script=FILE.
`timescale 1ns/1fs

module nowvane_tb #(
  parameter bit JITTER      = 1'b0,
  parameter int JITTER_SEED = 1
);

  logic        clk_bus = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n;                // unknown until the script starts
  logic [3:0]  addr    = '0;
  logic [15:0] wdata   = '0;
  logic        we      = 1'b0;
  logic        ref_on  = 1'b1;
  wire  [15:0] rdata;
  wire         clk_out;

  nowvane_ip #(.JITTER(JITTER), .JITTER_SEED(JITTER_SEED)) dut (
    .clk_bus(clk_bus), .clk_ref(clk_ref), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .CLK_OUT(clk_out)
  );

  // CLOCKS
  always #125 clk_bus = ~clk_bus;        // 4 MHz host bus

  // The two halves differ by 1 fs so that the period is exactly 1/32768 s.
  always begin
    if (ref_on) begin
      #15258.789062 clk_ref = 1'b1;
      #15258.789063 clk_ref = 1'b0;
    end else begin
      clk_ref = 1'b0;
      wait (ref_on);
    end
  end

  // CLK_OUT EDGES
  bit  recording = 1'b0;
  real edges [$];

  always @(posedge clk_out)
    if (recording)
      edges.push_back($realtime);

  // SEQUENCER LOG
  // +state_log=FILE logs every register write, each change of the sequencer's state, of SETTLED or
  // of the monitor's gate, and every count with its window in reference cycles, at the clk_ref edge
  // that made it. The log waits 1 ns after the edge so that every flop has taken its value.
  int   state_log = 0;
  logic [2:0] state_seen = 3'd0;
  logic       settled_seen = 1'b0;
  logic       gate_seen = 1'b0;

  initial begin : open_log
    string log_path;
    if ($value$plusargs("state_log=%s", log_path)) begin
      state_log = $fopen(log_path, "w");
      if (state_log == 0)
        $fatal(1, "nowvane_tb: cannot open %s", log_path);
    end
  end

  always @(posedge clk_ref)
    if (state_log != 0) begin
      int cycles;
      #1;
      if (dut.ctrl.state_code != state_seen || dut.ctrl.settled != settled_seen)
        $fwrite(state_log, "state %.4f %0d %0d\n", ($realtime - 1.0) * 1e-3, dut.ctrl.state_code,
                dut.ctrl.settled);
      if (dut.ctrl.mon_gate != gate_seen)
        $fwrite(state_log, "gate %.4f %0d\n", ($realtime - 1.0) * 1e-3, dut.ctrl.mon_gate);
      if (dut.ctrl.mon_done) begin
        case (dut.ctrl.window.length_q)
          2'd1:    cycles = 32;
          2'd2:    cycles = 256;
          2'd3:    cycles = 128;
          default: cycles = 16;
        endcase
        $fwrite(state_log, "count %.4f %0d %0d\n", ($realtime - 1.0) * 1e-3, dut.ctrl.mon_count, cycles);
      end
      state_seen   = dut.ctrl.state_code;
      settled_seen = dut.ctrl.settled;
      gate_seen    = dut.ctrl.mon_gate;
    end

  // HOST PORT
  real t_write;

  task automatic bus_write(input int address, input int data);
    @(negedge clk_bus);
    addr  = address[3:0];
    wdata = data[15:0];
    we    = 1'b1;
    @(posedge clk_bus);
    t_write = $realtime;
    if (state_log != 0)
      $fwrite(state_log, "write %.4f %0d %0d\n", t_write * 1e-3, address, data);
    @(negedge clk_bus);
    we = 1'b0;
  endtask

  task automatic bus_read(input int address, output int word);
    @(negedge clk_bus);
    addr = address[3:0];
    #1;
    word = rdata;
  endtask

  task automatic wait_us(input real microseconds);
    if (microseconds > 0.0)
      #(microseconds * 1000.0);
  endtask

  // MEASUREMENTS
  // Mean CLK_OUT period over the last rising edges, from the first edge at or after t_from
  task automatic mean_period(input real t_from, output real period, output int count);
    int first;
    first = -1;
    for (int k = 0; k < edges.size(); k++)
      if (first < 0 && edges[k] >= t_from)
        first = k;
    count = (first < 0) ? 0 : edges.size() - first;
    period = (count < 2) ? 0.0 : (edges[edges.size() - 1] - edges[first]) / (count - 1);
  endtask

  // Rms deviation of the recorded CLK_OUT periods from their mean
  task automatic period_spread(input real mean, output real rms);
    real deviation, sum;
    sum = 0.0;
    for (int k = 1; k < edges.size(); k++) begin
      deviation = edges[k] - edges[k - 1] - mean;
      sum += deviation * deviation;
    end
    rms = (edges.size() < 2) ? 0.0 : $sqrt(sum / (edges.size() - 1));
  endtask

  // From the CTRL write to the first CLK_OUT edge after which every period is within 0.5% of the
  // mean period of the last 30 us
  task automatic report_enable();
    real final_period, period, t_settle;
    int  count;
    mean_period($realtime - 30e3, final_period, count);
    if (edges.size() < 2 || count < 2) begin
      $display("figure enable_us none");
      return;
    end
    t_settle = edges[0];
    for (int k = 1; k < edges.size(); k++) begin
      period = edges[k] - edges[k - 1];
      if (period > 1.005 * final_period || period < 0.995 * final_period)
        t_settle = edges[k];
    end
    $display("figure enable_us %.3f", (t_settle - t_write) * 1e-3);
  endtask

  // SCRIPT
  initial begin : replay
    string path, op, name;
    int    file, items, address, mask, value, word, checks, count;
    real   number, timeout_us, interval_us, waited, spread;

    if (!$value$plusargs("script=%s", path))
      $fatal(1, "nowvane_tb: no +script=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "nowvane_tb: cannot open %s", path);
    checks = 0;

    while ($fscanf(file, "%s", op) == 1) begin
      if (op == "start") begin
        items = $fscanf(file, "%d", value);
        ref_on = (value != 0);
        rst_n  = 1'b0;
        #2000;
        rst_n = 1'b1;
        if (ref_on)
          @(posedge clk_ref);
        #1;
      end else if (op == "write") begin
        items = $fscanf(file, "%d %d", address, value);
        bus_write(address, value);
      end else if (op == "write_worst") begin
        // just after a falling clk_ref edge, so the synchroniser's first flop waits a whole cycle
        items = $fscanf(file, "%d %d", address, value);
        edges.delete();
        recording = 1'b1;
        @(negedge clk_ref);
        bus_write(address, value);
      end else if (op == "poll") begin
        items = $fscanf(file, "%d %d %d %f %f", address, mask, value, timeout_us, interval_us);
        waited = 0.0;
        bus_read(address, word);
        while ((word & mask) != value && waited <= timeout_us) begin
          wait_us(interval_us);
          waited += interval_us;
          bus_read(address, word);
        end
        $display("poll %0d %0s 0x%0h", checks, ((word & mask) == value) ? "met" : "missed", word);
        checks++;
      end else if (op == "expect") begin
        items = $fscanf(file, "%d %d %d", address, mask, value);
        bus_read(address, word);
        $display("expect %0d %0s 0x%0h", checks, ((word & mask) == value) ? "met" : "missed", word);
        checks++;
      end else if (op == "store") begin
        items = $fscanf(file, "%d %s", address, name);
        bus_read(address, word);
        $display("store %s %0d", name, word);
      end else if (op == "wait") begin
        items = $fscanf(file, "%f", number);
        wait_us(number);
      end else if (op == "temperature") begin
        items = $fscanf(file, "%f", number);
        dut.analog.temp_c = number;
      end else if (op == "enable") begin
        report_enable();
        recording = 1'b0;
      end else if (op == "period") begin
        items = $fscanf(file, "%f", number);
        edges.delete();
        recording = 1'b1;
        wait_us(number);
        recording = 1'b0;
        mean_period(0.0, number, count);
        if (count < 2)
          $display("figure period_ns none edges %0d", count);
        else begin
          $display("figure period_ns %.9f edges %0d", number, count);
          period_spread(number, spread);
          $display("figure period_rms_ps %.6f", spread * 1e3);
        end
      end else
        $fatal(1, "nowvane_tb: unknown step '%s' in %s", op, path);
    end
    $fclose(file);
    $display("done at %.3f us", $realtime * 1e-3);
    $finish;
  end

endmodule
