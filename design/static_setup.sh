# Shared by the design runs that solve bgr_top's static phases: writes DIR/header.sp and
# DIR/setup.sp for one crossing and phase (A holds clk high, B low).
write_static_setup() {
    local dir=$1 process=$2 vdd=$3 temp=$4 phase=$5
    python3 "$root/design/header.py" custom --process "$process" --vdd "$vdd" --temp "$temp" > "$dir/header.sp"
    {
        echo ".include header.sp"
        for cell in bgr_bjt bgr_res bgr_mirror bgr_core bgr_amp bgr_startup bgr_delay bgr_clkgen bgr_filter bgr_top; do
            echo ".include $root/cells/$cell.spice"
        done
        if [ "$phase" = A ]; then echo ".param clk_level=1"; else echo ".param clk_level=0"; fi
        echo ".include $root/benches/static_start.inc"
        printf '.control\nsetcs sourcepath = ( $sourcepath %s )\n.endc\n' "$root"
    } > "$dir/setup.sp"
}
