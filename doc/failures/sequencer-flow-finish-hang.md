# Finish step of the flow did not end

## Symptom

The finish step of the flow (final_report.tcl) wrote 6_final.odb, 6_final.v and the SPEF, then printed `[ERROR GUI-0111] Timing pin clkload0/Y has a null net.` and sat for 9 minutes at 1% CPU until it was stopped.

## Cause

After its reports the stock step draws its images with the GUI, offscreen. clkload0 is the clock gate's original inverter, left without loads by the clock tree step (sequencer-flow-cts-crash.md), and drawing the clock tree stops on its unconnected output. The error does not end the session, which waits in the GUI.

## Fix

POST_FINAL_REPORT_TCL names flow/lf_seq/final_exit.tcl, which exits after the reports and before the images. The step now takes under a second, and the flow gives no images.
