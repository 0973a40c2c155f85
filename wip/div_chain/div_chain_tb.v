// Icarus testbench of div_chain.v: power-up, every sel (output period = N input periods, no missing
// or extra edge over 4 output periods after 2 settling periods), and ratio changes (the new ratio from
// the first whole output period after the change). Prints one line per check; "TB errors=<n>" at the end.
`timescale 1ps/1fs
module div_chain_tb;
    reg VDD = 0, VSS = 0, clk = 0;
    reg [2:0] sel = 0;
    wire out;
    integer errors = 0, n, s, k, t_last, per;
    real T = 333.0;                 // 3 GHz input
    div_chain dut (.VDD(VDD), .VSS(VSS), .clk(clk), .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .out(out));
    always #(T / 2) clk = ~clk;

    // the out period in input cycles, measured over `cnt` whole periods after `skip` rising edges of out
    task check_ratio(input integer want, input integer skip, input integer cnt);
        integer i, c, t0, t1;
        begin
            for (i = 0; i < skip; i = i + 1) @(posedge out);
            for (i = 0; i < cnt; i = i + 1) begin
                c = 0;
                fork : count
                    forever @(posedge clk) c = c + 1;
                    @(posedge out) disable count;
                join
                if (c != want) begin
                    errors = errors + 1;
                    $display("TB FAIL sel=%0d period %0d: %0d input cycles, want %0d", sel, i, c, want);
                end
            end
            $display("TB sel=%0d N=%0d: %0d periods checked", sel, want, cnt);
        end
    endtask

    initial begin
        // power-up: out unknown while VDD is low, known after it rises
        #1000;
        if (out !== 1'bx) begin errors = errors + 1; $display("TB FAIL out=%b before power-up", out); end
        VDD = 1;
        #(3 * T);
        if (out === 1'bx) begin errors = errors + 1; $display("TB FAIL out unknown after power-up"); end
        else $display("TB power-up: out known %0.0f ps after VDD", 3 * T);
        // every sel
        for (s = 0; s < 8; s = s + 1) begin
            sel = s;
            check_ratio(1 << (s + 1), 2, 4);
        end
        // ratio changes: every transition from and to a few values, mid-period
        for (s = 0; s < 8; s = s + 1) begin
            for (k = 0; k < 4; k = k + 1) begin
                if (k != s) begin
                    sel = k; check_ratio(1 << (k + 1), 1, 1);
                    #(T * 0.37) sel = s;
                    check_ratio(1 << (s + 1), 1, 2);
                end
            end
        end
        $display("TB errors=%0d", errors);
        $finish;
    end
endmodule
