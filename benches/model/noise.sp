* Device noise of the ring and the V-to-I at a switched point of the ring's cycle

@OSCILLATOR@
@DIODES@

* Sampler coupling on branch B
XCsp sp 0 cap_cmim w=8.16u l=8.16u
XCsn sn 0 cap_cmim w=8.16u l=8.16u

* Hold the ring switched, with op high
* At the balanced point the closed ring refers every node's noise and VREG's to op through its own gain, so the test port sits where the stages are steered.
Iforce on op dc 1m

* Differential test current across op and on, and the tail current read as 1 kOhm times itune
Inoise on op dc 0 ac @IAC@
Hsense nsense 0 Vit 1k

* KLU is left out, because it breaks .noise
.control
set num_threads=1
alter vctl = @VCTRL@
alter vc0 = @B0@
alter vc1 = @B1@
alter vc2 = @B2@
alter vc3 = @B3@
alter vc4 = @B4@
noise @OUTPUT@ @SOURCE@ dec 10 1k 1g 1
setplot noise1
wrdata noise_@LABEL@.dat inoise_spectrum

* Keep each device's share of the output noise
* An ASCII raw file is written because some device vectors carry spaces in their names, which wrdata's header would split.
set filetype=ascii
write devices_@LABEL@.raw all
@GAINS@
.endc
.end
