# Double correlated sampling

In phase 1 `scia` stores the ota's offset and low-frequency noise on C1, and in phase 2 it
subtracts them. Appendix A of *High Precision Analog Circuits Using MOS VLSI Technology* models
this as y(t) = s(t) − s_h(t − Ts/2). The source s is sampled every Ts, held for a period by a
zero-order hold, delayed by half a period and subtracted from itself. Inside the source's band
the hold passes S sinc(ωTs/2) e^(−jωTs/2), with sinc(x) = sin(x)/x, and the delay adds another
e^(−jωTs/2). So Y/S = 1 − sinc(ωTs/2) e^(−jωTs), and the power transfer is

    H(ωTs) = |Y/S|^2 = 1 + sinc^2(ωTs/2) − 2 cos(ωTs) sinc(ωTs/2)

Our derivation gives the same formula as the transcription, down to the sinc argument and the
cos term. At ωTs = π it gives 1 + 4/π² + 4/π = 2.6785. For small ωTs the series is
H = (ωTs)² − 71 (ωTs)⁴/576 + 31 (ωTs)⁶/4608. Its leading term is the first difference
s(t) − s(t − Ts), because on average the subtracted sample is one period old (Ts/2 for the hold
plus Ts/2 for the delay). Above the sampling frequency H tends to 1, since the held copy no
longer follows the source. H first reaches 1 at ωTs = 1.07 and has its largest value, 2.83, at
ωTs = 2.71.

![H over ωTs](dcs/h.png)

*H from ωTs = 0.01 to 20, with its leading term (ωTs)². Drawn by `python3 doc/dcs/plots.py` at
commit fc68ae7.*

| ωTs | 0.01 | 0.1 | 1 | π | 10 | 20 |
|---|---|---|---|---|---|---|
| H | 9.99988e-5 | 0.00998768 | 0.883256 | 2.67852 | 0.714939 | 1.04736 |

## Using it

    python3 -m celvo analyse dcs --wts 3.14159265
    h = 2.67852

A negative, garbled or infinite `--wts` is refused with one line on stderr and exit 2. H is
even in ω, so the command takes |ωTs|. `celvo/reference/dcs.py` holds the rest.

| name | returns |
|---|---|
| `power_transfer(wts)` | H at any real ωTs, scalar or array |
| `Density(white_v2_hz, flicker_v2)` | the one-sided density S(f) = white + flicker/f, in V²/Hz |
| `residual_power(density, ts_s, f_low_hz, f_high_hz)` | ∫ S(f) H(2πf Ts) df over the band, in V² |
| `aliased_density(density, ts_s, f_hz, source_band_hz)` | the image terms the appendix drops |
| `aliased_power(density, ts_s, f_low_hz, f_high_hz, source_band_hz)` | their integral over the band |
| `trnoise_density(na_v, nt_s, namp_v)` | the density of ngspice's `trnoise` source |
| `source_record`, `double_sample` | the discrete-time model of the first check below |

A 1/f density is defined only over a band, so every integral here runs from 1/(record length)
to the band limit. Because H falls as (ωTs)², the 1/f part of S H grows as f at low
frequency, and the part below f_low is only 2π² K Ts² f_low² for S = K/f. The residual power
therefore hardly depends on the record length, which is the point of the technique.

## The band limit

The appendix drops the sum over the images S(ω − nωs), n ≠ 0, and says this holds when the
output is band-limited to fs. An image of a source band-limited to B reaches down to fs − B, so
the band from 0 to B stays free of images only for B ≤ fs/2. Both checks below therefore
band-limit the source below fs/2 and read y inside the same band. For a source that is not
band-limited the dropped terms add sinc²(πf Ts) Σ S(|f − n fs|) to the density of y, and the
discrete-time run shows how large they are.

## Discrete-time check

`source_record` draws a Gaussian source with an independent complex amplitude of power
S(f) df in every bin of its record from 1/(record length) to the band limit, and nothing
elsewhere. S has the white and 1/f terms of the trnoise bench below, so the corner is at
204 kHz.

| quantity | value |
|---|---|
| Ts | 500 ns (scia's 2 MHz) |
| S(f) | 6.25e-10 V²/Hz + 1.273e-4 V²/f |
| record | 2^16 periods, 32 grid points a period, seed 11 |
| band | 30.5 Hz to 0.45 fs = 900 kHz |
| ∫ S H over the band | 1.16054e-3 V² |

`double_sample` samples every 32 points, holds, delays by 16 points and subtracts. It reads y
at the odd grid points, because all edges of the hold fall on even points. Read on the edges, the
mean age of the held sample would be half a grid step short of Ts, and H would come out low
by 1/32 at low frequency.

Every check allows four standard deviations of its estimate, derived from its count in
`tests/test_dcs.py`.

| check | count | σ | result |
|---|---|---|---|
| source density against S, octaves from bin 16 to 29 491 | 16 to 13 108 bins | 1/√m | worst octave 1.9 σ |
| Welch density of y against S H, bins 4 to 7 | 256 averages | 4.1 % | +6.7 % |
| bins 8 to 15 | 256 averages | 3.0 % | −3.2 % |
| bins 16 to 31 | 256 averages | 2.1 % | +6.0 % |
| bins 32 to 63 | 256 averages | 1.5 % | −0.7 % |
| bins 64 to 113 | 256 averages | 1.2 % | +0.2 % |
| power of y in the band against ∫ S H | 29 491 bins | 0.68 % | 1.15758e-3 V², −0.26 % |

The Welch bins are 7.8 kHz wide, and σ of a mean over m neighbouring Hann bins counts the
power correlation of 4/9 between next neighbours and 1/36 between bins two apart.

![Density of the discrete-time runs](dcs/density.png)

*Welch estimates (dots) of the source and of y with the band limit, and of y without it, against
S, S H and S H plus the aliased terms. Drawn by `python3 doc/dcs/plots.py` at commit fc68ae7.*

### Without the band limit

A second run (seed 12) lets the source run up to 8 fs, the Nyquist frequency of y's grid. The
power of y inside the same band is 8.21e-3 V², seven times ∫ S H, and it agrees with ∫ S H plus
the integral of the aliased terms to −0.45 % (σ 0.58 %). The white part folds eight times its
own residual into the band. The 1/f part folds less than its own residual, because its images
come from above 0.55 fs where 1/f is small.

| part of S | ∫ S H in the band (V²) | aliased terms (V²) | ratio |
|---|---|---|---|
| white | 8.42e-4 | 6.83e-3 | 8.1 |
| 1/f | 3.19e-4 | 2.53e-4 | 0.79 |
| both | 1.161e-3 | 7.09e-3 | 6.1 |

The folded white density grows with the source's bandwidth B as about 2B/fs images, so a
white source wider than the band limit of the appendix gives a residual far above ∫ S H.

## ngspice check

`designs/scia/benches/dcs_trnoise.sp` builds the method from ideal elements. A
`trnoise(0.1 31.25n 1 0.02)` source feeds a fifth-order Butterworth LC ladder at fc = 500 kHz
(fs/4). The first sample-and-hold is a 1 S transconductor gated by its clock into 100 pF, so it
tracks with 100 ps while its 10 ns clock is high. The second one takes the first's output half
a period later, which makes the delayed hold. A behavioural source subtracts that from the
band-limited source, and a second ladder band-limits y. The bench prints the variance of the
filtered y over 12 000 periods after 40 periods of settling. `tests/test_dcs.py` runs it
through `celvo/spice.py` at `tt`.

ngspice draws a trnoise value every NT. The value is white of rms NA plus a 1/f sequence, which
filters white noise of rms NAMP by (1 − z⁻¹)^(−1/2), and straight lines join the values. The
density is then

    S_tr(f) = 2 NT (NA² + NAMP² / |2 sin(πf NT)|) sinc⁴(πf NT)

which is 6.25e-10 V²/Hz + 1.273e-4 V²/f at low frequency. The expected variance is
∫ S_tr |F|⁴ H df from 1/(12 000 Ts) to 20 fc, with |F|² = 1/(1 + (f/fc)^10) for each ladder. Its
estimate over a span T has a relative variance of ∫ P² df/(T (∫ P df)²) for P = S_tr |F|⁴ H.
The 1/f generator filters a record of finite length, which lowers its density by about
1/(π√k) at the record's k-th bin. That is under 1.1 % of the 1/f part above 100 kHz here, so it
is left out of S_tr.

| run | y_var_v2 (V²) | against ∫ S_tr \|F\|⁴ H |
|---|---|---|
| expected | 2.92973e-4 | σ 2.0 %, tolerance 8.1 % |
| 1 | 2.97209e-4 | +1.5 % |
| 2 | 3.04166e-4 | +3.8 % |
| 3 | 3.04184e-4 | +3.8 % |
| 4 | 2.89811e-4 | −1.1 % |

The same deck with a 1 V sine in place of the trnoise source shows how accurate the bench is
without any statistics. Its variance must equal |F|⁴ H/2.

| sine | 37.3 kHz | 97.1 kHz | 213.7 kHz | 411.3 kHz |
|---|---|---|---|---|
| y_var_v2 against \|F\|⁴ H/2 | −0.14 % | −0.10 % | −0.06 % | −0.11 % |

Both tables come from `python3 doc/dcs/plots.py` at commit fc68ae7.

Note that `trnoise` in ngspice 45 does not follow `rndseed`. Two runs with the same seed,
whether it is set in `.spiceinit`, in the `.control` block, by `setseed` or by `.options
seed`, give different values. A random draw must not gate CI, so the test runs the trnoise
bench as a score. It prints the deviation in standard deviations and fails only when the run
fails. The gate is the same deck with `trrandom(2 NT 0 NA 0)` in place of the source, a
Gaussian value held for each NT with the density 2 NA² NT sinc²(f NT), which repeats under
`.options seed=11`. It reads 1.738e-4 V² against an expected 1.761e-4 V², −0.64 σ, inside the
4 σ tolerance, and gives that figure on every run. The white source leaves the 1/f weighting of
H to the discrete-time check.

## The 1/f term of scia

`celvo budget` weights the ota's input-referred 1/f density with H at 2 MS/s and adds the
residue to the block's noise per sample, referred to the input by (C1 + Cp)/C1 like the
phase-1 term. The density is that of M1, M3 and M9 from the tables, each with its own slope
(1.2 for the low-threshold pair, 1 and 0.84 for the others), and `tests/test_flicker.py` holds
it to a `.noise` run of the ota within 4 % at 100 Hz and 10 kHz. The integral runs from 0.01 Hz
to fs, where H, which goes as (ωTs)², makes the low end irrelevant.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1/f residue at the input (µV rms) | 9.97 | 10.60 | 9.58 |
| block noise with it (µV rms) | 132.0 | 155.8 | 114.0 |

Without the weighting the same density from 0.01 Hz to fs gives 23.3 µV at `ss_hot`, so
double correlated sampling takes away a little over half of it. The rest lies near fs/2, where
H rises above 1. Added in quadrature to the white terms, it raises the total at `ss_hot` by only
0.4 µV. Run: `python3 -m celvo budget designs/scia/design.toml` at commit
c0d52cd, on tables that sweep each device as extracted. The unweighted figure is from the run
at commit fc68ae7, on the tables of that tree.
