* TOLUMA trim DAC saturation and replica gm.R at every word
* ------------------------------------------------------------------------------
* dac_sweep.sp  -  DAC and replica margins, gm.R against word
* ------------------------------------------------------------------------------
* Each word is set as gmr_measure.inc sets the held word, code bits from word / 2
* and half from the lowest bit, with the replica on. A code cell's mirror counts
* only at the words that turn it on, since an idle cell carries no current.
.include $ROOT/benches/control_lines.inc
.include $ROOT/benches/core_bias.inc

.control
set num_threads=1

* ---------------------------------------------------------------- supply
setplot const
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all
alter vrep_en dc = $supply_text

* ---------------------------------------------------------------- device lists
set dac_nfets = ( xmi xmc )
set dac_pfets = ( xmpd xmpl xmpr xmpg )
set rep_nfets = ( xmt xmtd xmrp xmrn xmsb xmsk )
set rep_pfets = ( xmpsg )
set cells     = ( code0 code1 code2 code3 half )

foreach dev $dac_nfets $dac_pfets $rep_nfets $rep_pfets
  let dac_margin_$dev = 10
end
foreach cell $cells
  let dac_margin_xmc_$cell = 10
end

* ---------------------------------------------------------------- word sweep
let word = 0
while word < 32
  foreach bit 0 1 2 3
    let level = (floor(word / 2^($bit + 1)) % 2) * $supply_text
    alter vcode$bit dc = $&level
  end
  let level = (word % 2) * $supply_text
  alter vhalf dc = $&level

  * straight replica, one side of gm.R
  alter vswap dc = 0
  op
  let out_plus = v(rep_p) - v(rep_n)
  let gate_plus = v(rep_gp) - v(rep_gn)
  let supply_current = -i(vdd)
  set out_plus = "$&out_plus"
  set gate_plus = "$&gate_plus"
  set supply_current = "$&supply_current"
  setplot const
  destroy all

  * least margin so far of every device in use
  foreach dev $dac_nfets
    let margin = @m.xcore.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xdac.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < dac_margin_$dev
      let dac_margin_$dev = margin
    end
  end
  foreach dev $dac_pfets
    let margin = abs(@m.xcore.xdac.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xdac.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < dac_margin_$dev
      let dac_margin_$dev = margin
    end
  end
  foreach dev $rep_nfets
    let margin = @m.xcore.xrep.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xrep.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < dac_margin_$dev
      let dac_margin_$dev = margin
    end
  end
  foreach dev $rep_pfets
    let margin = abs(@m.xcore.xrep.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xrep.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < dac_margin_$dev
      let dac_margin_$dev = margin
    end
  end
  let cell_index = 0
  foreach cell $cells
    if cell_index < 4
      let cell_on = floor(word / 2^(cell_index + 1)) % 2
    else
      let cell_on = word % 2
    end
    if cell_on > 0
      let margin = @m.xcore.xdac.xmc_{$cell}.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xdac.xmc_{$cell}.msky130_fd_pr__nfet_01v8[vdsat]
      if margin < dac_margin_xmc_$cell
        let dac_margin_xmc_$cell = margin
      end
    end
    let cell_index = cell_index + 1
  end
  let tail = @m.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[id]
  set tail_text = "$&tail"

  * swapped replica, other side of gm.R
  alter vswap dc = $supply_text
  op
  let out_minus = v(rep_p) - v(rep_n)
  let gate_minus = v(rep_gp) - v(rep_gn)
  let gmr = ($out_plus - out_minus) / ($gate_plus - gate_minus)
  set gmr_text = "$&gmr"
  setplot const
  destroy all

  let tail_ma = 1e3 * $tail_text
  let supply_ma = 1e3 * $supply_current
  echo "word $&word gmr $gmr_text tail_ma $&tail_ma supply_ma $&supply_ma"
  if word < 10
    echo "gmr_word_0$&word = $gmr_text"
  else
    echo "gmr_word_$&word = $gmr_text"
  end
  if word = 0
    echo "dv_v = $gate_plus"
  end
  let word = word + 1
end
alter vrep_en dc = 0
alter vswap dc = 0

* ---------------------------------------------------------------- figures
setplot const
let dac_margin_min = 10
foreach dev $dac_nfets $dac_pfets $rep_nfets $rep_pfets xmc_code0 xmc_code1 xmc_code2 xmc_code3 xmc_half
  let shown = dac_margin_$dev
  if shown < dac_margin_min
    let dac_margin_min = shown
  end
  echo "dac_margin_$dev = $&shown"
end
echo "dac_margin_min = $&dac_margin_min"
.endc

.end
