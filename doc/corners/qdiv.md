# qdiv at the crossings

The qdiv bench was run once at each crossing with `--samples 0`, schematic netlists and
every detector offset at 0. signoff's `--at` sets temperature and supply but not the
passive corners (`--at res=wcs` becomes `.param res=wcs`, which ngspice rejects), so the
two passive crossings use `python3 benches/qdiv.py --passives wcs|bcs`, which writes its
own header with the kit's res, cap and hbt corner libraries at tt.

| Crossing | quad_untrimmed_deg | codes q, ib, qb | quad_trimmed_deg | duty_min_pct to duty_max_pct | duty_error_pct | qdiv_power_mw | tank cm, amplitude | Run | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.14 V, wcs passives | no figure: no settled window at 6.4 GHz within 12 ns | | | | | | 0.538 V, 0.448 V | `signoff sim signoff/cooqclk.toml qdiv --corner ss_hot --at temp=-40 --samples 0 --out build/cross/qdiv_ss_cold` | failed after the curves run |
| the same, code 32 held for 20 ns by hand | 0.084 | 32, 32, 32 | 0.074 | 53.23 to 57.73 | 7.73 (misses 3) | 9.67 | 0.538 V, 0.448 V | build/cross/qdiv_ss_cold_long | 173 s |
| ff, 105 C, 1.14 V, bcs passives | 0.070 | 32, 31, 32 | 0.391 | 51.35 to 51.39 | 1.39 | 14.31 | 0.514 V, 0.464 V | `signoff sim signoff/cooqclk.toml qdiv --corner ff_cold --at temp=105 --at vdd=1.14 --samples 0 --out build/cross/qdiv_ff_hot` | 149 s |
| tt, wcs passives | 0.086 | 32, 31, 32 | 0.491 | 50.83 to 51.04 | 1.04 | 15.36 | 0.534 V, 0.476 V | `python3 benches/qdiv.py --passives wcs` (build/cross/qdiv_tt_wcs) | 151 s |
| tt, bcs passives | 0.103 | 32, 31, 32 | 0.456 | 51.12 to 51.27 | 1.27 | 15.12 | 0.552 V, 0.515 V | `python3 benches/qdiv.py --passives bcs` (build/cross/qdiv_tt_bcs) | 150 s |

Every run divided by exactly 2 and the search finished with done and without fail.

The slow and cold crossing misses the duty cycle: 53.2 % at 6.24 GHz, 55.1 % at 6.4 GHz
and 57.7 % at 6.56 GHz on every phase, because the last buffer stages no longer swing
rail to rail there (doc/failures/qdiv-duty-ss-cold.md). It also settles slowly, 7.5 ns
after start at 6.4 GHz and 0.40 deg of drift within a code step of the curves, so the
bench's 12 ns of code 32 give no settled window. The trim loses most of its range there
as well: code 0 and code 63 move q by -3.5 and +1.3 deg against code 32 (0.076 deg a
code), where tt gives -8.1 and +7.0 deg. The trim steps are 0.260 deg a code at tt with
wcs passives, 0.219 with bcs passives and 0.200 at ff and 105 C.
