# 1 mA Eye over Mismatch after the Comparator's Series Resistors

## 1 Failure

The row pwd_1ma_mismatch (1 mA PRBS7 distortion within 20% of a unit interval over eight mismatch samples at typ) was met at 19.89% worst. In the clean-clone CI run of commit cdf4c9d it gave 19.38 to 20.13%, with sample 4 over the limit. The nominal eye at typ moved from 19.60 to 19.72% in the same run (`signoff sim signoff/ltia.toml eye --corner typ --samples 0` gave 19.719% at commit cdf4c9d as well), while fast stayed at 15.7%. All figures are on the extracted core.

## 2 Cause

Not found yet. Three changes came in together before that run: 2 kOhm of rppd in series with each comparator input ("Comparator Load on the TIA Loop"), the 64-unit DAC gate diode ("DAC Gate Line Too Slow for the Search after Power-Up") and the ports vb2_trim and vb2 of the drawn core with a new metal5 trunk ("Stage-1 Trim Loop"). The resistors put their own body capacitance on outp and outn and move the transmission gates' capacitance behind them, and the new trunk changes the extracted capacitance of the core. The eye was not run with each change apart.

## 3 Fix

None yet. The row stays in signoff/pending until the eye of each change is run apart and the cause is mended. A fix must keep the TIA margin with the comparator in reset (59.5 degrees at typ with the resistors, 50.5 without).
