// Converter model: controller and plant

`timescale 1ns/1ps

module sc_model (
    input  logic clk,
    input  logic pd,
    input  real  vin,
    input  real  vref,
    input  real  iload_ua,
    output real  vout
);

    logic       cmp, chk, phi, run, check, tapsel, active, disch;
    logic [8:0] en1, en2;
    real        iin_ua;

    controller controller (
        .clk    (clk),
        .pd     (pd),
        .cmp    (cmp),
        .chk    (chk),
        .phi    (phi),
        .run    (run),
        .check  (check),
        .tapsel (tapsel),
        .active (active),
        .disch  (disch),
        .en1    (en1),
        .en2    (en2)
    );

    sc_plant plant (
        .pd       (pd),
        .vin      (vin),
        .vref     (vref),
        .iload_ua (iload_ua),
        .phi      (phi),
        .run      (run),
        .check    (check),
        .tapsel   (tapsel),
        .active   (active),
        .disch    (disch),
        .en1      (en1),
        .en2      (en2),
        .cmp      (cmp),
        .chk      (chk),
        .vout     (vout),
        .iin_ua   (iin_ua)
    );

endmodule
