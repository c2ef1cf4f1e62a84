# stand-ins for make, klayout and openroad in the tests of flow.tcl: each copies the report of
# tests/cases/flow/run/MODULE where the flow would write it; FAKE_FAIL names a tool that fails instead
tool=$(basename "$0")
if [ "$tool" = "${FAKE_FAIL:-}" ]; then
    echo "$tool: planted failure"
    exit 1
fi
cases=$(dirname "$0")/cases

case $tool in
make)
    for arg; do
        case $arg in
        WORK_HOME=*) work=${arg#WORK_HOME=} ;;
        DESIGN_CONFIG=*) config=${arg#DESIGN_CONFIG=} ;;
        esac
    done
    module=$(sed -n 's/^export DESIGN_NAME = //p' "$config")
    base=ihp-sg13g2/$module/base
    mkdir -p "$work/logs/$base" "$work/reports/$base" "$work/results/$base"
    cp "$cases/$module/5_2_route.log" "$work/logs/$base/"
    cp "$cases/$module/6_finish.rpt" "$work/reports/$base/"
    touch "$work/results/$base/6_final.gds" "$work/results/$base/6_final.odb" \
        "$work/results/$base/6_final.sdc" "$work/results/$base/6_final.spef"
    ;;
klayout)
    for arg; do
        case $arg in
        in_gds=*) module=$(basename "$(dirname "$(dirname "${arg#in_gds=}")")") ;;
        report_file=*) report=${arg#report_file=} ;;
        esac
    done
    cp "$cases/$module/drc.lyrdb" "$report"
    ;;
openroad)
    module=$(basename "$(dirname "$(dirname "$FLOW_ODB")")")
    case $FLOW_LIBERTY in
    *slow*) corner=slow ;;
    *fast*) corner=fast ;;
    esac
    cat "$cases/$module/slack_$corner.log"
    ;;
esac
