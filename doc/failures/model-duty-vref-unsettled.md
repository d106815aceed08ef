# Duty record: tran gave no vref on the widest samples at 55 % duty

The first `make model` stopped in model-duty. On sample 70019 of the seed-7 samples on the
schematic (static phases 128 mV apart) at 55 % clock duty, the tran post printed
vr_vref_mv = 0.380 against its 0.2 mV settling check and gave no vref.

The tran deck presets vref to vr's chopped mean from a 50 us run at the same duty and lets
go 5 us before its window. At 55 % duty on a 128 mV split, vr's chopped mean moves by about
6 mV from the static mean, and vref has not followed it through the filter's slow pole
within the window. This is the case that signoff/pending lists as tran-wide-split.

The duty record now takes vr's mean over the window as the transistors' chopped Vref, which
vref equals once settled because the filter carries no DC current, and prints vref beside
it where the post gives one. Where both are given they agree to within 0.19 mV
(design/results/model_duty.txt, `make model-duty` on commit d48c4d9).
