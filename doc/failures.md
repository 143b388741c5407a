# Design failures

Each entry is a failure met while building the loop, with its cause and the fix that stands.

## Loop bench and co-simulation

- **Second Icarus image refused.** A behavioural divider in its own `d_cosim` instance beside the modulator's stopped with "This VVP simulation has already run and can not be reused". An ngspice process holds one Icarus run. The behavioural divider now runs in the same image as the feedback-clock logic (`model/behavioural/divider_model.sv`).
- **Icarus and Verilator images in one process.** The same deck with the divider built by vlnggen (Verilator) and the logic in Icarus ended in a segmentation fault, while each ran alone. Fixed as above, with one Icarus image.
- **Feedback edge ahead of the first reference edge.** The behavioural divider gives an edge on the first oscillator edge, 1.2 ns into the run, so the detector took the next reference edge as the partner of the previous feedback edge and pulled vctrl down for 18 ns every cycle until it slipped. The ring is now enabled at 20 ns and the first reference edge is placed 2 ns ahead of the first feedback edge that a pump-off run shows.
