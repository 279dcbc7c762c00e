// SA control wrapper for d_cosim

// One input and one output vector, because vlnggen reorders scalar ports. The
// bridges list the nets from the most significant bit down.
module sa_ctrl_cosim (
  input  logic [3:0]  sense,
  output logic [16:0] drive
);

  sa_ctrl control (
    .RSTN (sense[3]),
    .PHI1 (sense[2]),
    .READY(sense[1]),
    .DEC  (sense[0]),
    .REQ  (drive[16]),
    .B2   (drive[15]),
    .B1   (drive[14]),
    .B0   (drive[13]),
    .B2N  (drive[12]),
    .B1N  (drive[11]),
    .B0N  (drive[10]),
    .UP1  (drive[9]),
    .UP2  (drive[8]),
    .UP3  (drive[7]),
    .DN1  (drive[6]),
    .DN2  (drive[5]),
    .DN3  (drive[4]),
    .D2   (drive[3]),
    .D1   (drive[2]),
    .D0   (drive[1]),
    .DONE (drive[0])
  );

endmodule
