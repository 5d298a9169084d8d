#!/bin/sh
# ------------------------------------------------------------------------------
# model.sh  -  receive model's parameters, its figures, and its transistor check
# ------------------------------------------------------------------------------
set -eu
root=$(pwd)
cd "$SIGNOFF_DIR"

# ngspice reads $ROOT in the benches' .include lines from the environment
export ROOT="$root"

deck() {
    echo "* TOLUMA model bench, $1, $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    shift
    cat "$@"
    echo ".end"
}

# a failed simulation fails the bench, and gmin stepping that gives way to
# source stepping is only a warning
spice() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || { tail -20 "$1.log"; exit 1; }
    if grep -v '^Warning: .*gmin stepping failed' "$1.log" | grep -Eq '^(Error|.*[Ff]atal|.*failed)'; then
        grep -E 'Error|[Ff]atal|failed' "$1.log" | head -5
        exit 1
    fi
}

# ---------------------------------------------------------------- block runs
deck "LNA and replica at sampled codes" "$root/benches/model_lna.cir" > model_lna.sp
deck "mixer, IF and LO buffers" "$root/benches/model_mixer.cir" > model_mixer.sp
spice model_lna
spice model_mixer
python3 "$root/scripts/model_params.py" blocks --corner "$SIGNOFF_CORNER" \
    --lna-log model_lna.log --mixer-log model_mixer.log --mixer-file model_mixer \
    --params params.txt --word word.spice

# ---------------------------------------------------------------- transistors at the word
deck "whole circuit at the held word" word.spice "$root/benches/model_chain.cir" > model_chain.sp
spice model_chain
python3 "$root/scripts/model_params.py" chain --chain-log model_chain.log \
    --chain-noise model_chain_noise --chain-prefix model_chain_ --params params.txt \
    | tee chain_figures.txt

# ---------------------------------------------------------------- the model in Icarus
word_code=$(sed -n 's/.*word_code = \([0-9]*\).*/\1/p' word.spice)
word_half=$(sed -n 's/.*word_half = \([0-9]*\).*/\1/p' word.spice)
iverilog -g2012 -o model_tb.vvp -Pmodel_tb.WORD_CODE="$word_code" -Pmodel_tb.WORD_HALF="$word_half" \
    "$root/model/toluma_rx.sv" "$root/benches/model_tb.sv"
vvp -n model_tb.vvp +params=params.txt > model_tb.log 2>&1 || { cat model_tb.log; exit 1; }
grep -E '^[a-z_0-9]+ = ' model_tb.log | grep -v '^word = '
python3 "$root/scripts/model_params.py" compare --model-log model_tb.log --chain-figures chain_figures.txt
