// LNA model at one code

`timescale 1ns / 1ps

module model_tb;

    logic       powered = 1'b0;
    logic [3:0] trim = 4'd0;
    real        icc_ma, gain_db, noise_nv, nf_db;
    logic       settled;
    int         code;

    lna_model model (.powered(powered), .trim(trim), .icc_ma(icc_ma), .gain_db(gain_db),
                     .noise_nv(noise_nv), .nf_db(nf_db), .settled(settled));

    initial begin
        // Take the code
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15) begin
            $display("model bench: no +code of 0 to 15");
            $finish;
        end
        trim = code[3:0];

        // Power up and wait for the current to settle
        #100 powered = 1'b1;
        wait (settled === 1'b1);
        #(5.0 * model.tau_power_ns);

        // Report
        $display("model_gain_db = %.6f", gain_db);
        $display("model_icc_ma = %.6f", icc_ma);
        $display("model_noise_nv = %.6f", noise_nv);
        $display("model_nf_db = %.6f", nf_db);
        $display("model bench done");
        $finish;
    end

endmodule
