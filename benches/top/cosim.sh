# d_cosim helpers, sourced by the top bench and by tests/test_cosim_path.py

# .model line of an Icarus image in the folder where ngspice runs
# ngspice lowercases d_cosim's sim_args, so an absolute path under a folder with
# capitals is not found. The image is passed by its bare name instead.
cosim_model() {
    local name=$1 image=$2
    case $image in
        */*|*[A-Z]*)
            echo "error: co-simulation image '$image' must be a lower-case name in the run folder" >&2
            return 1 ;;
    esac
    echo ".model $name d_cosim simulation=\"ivlng\" sim_args=[\"$image\"]"
}

# A lost image only warns, and the run goes on with the logic's outputs held low.
cosim_check() {
    local log=$1
    if grep -E -i -q 'mismatched XSPICE/co-simulator|unable to open|cannot open' "$log"; then
        grep -E -i 'mismatched XSPICE/co-simulator|unable to open|cannot open' "$log" >&2
        echo "the co-simulation did not load its image, see $log" >&2
        return 1
    fi
}
