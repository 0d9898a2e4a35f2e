# Test results and listed misses

passed=0
failed=0
missed=0
seen_misses=" "
misses_file=${misses_file:-tests/misses}

# List the names of the listed misses
listed_misses() {
    grep -vE '^[[:space:]]*(#|$)' "$misses_file" | awk '{print $1}'
}

# Count a result, turning a listed miss into a miss
record() {
    local verdict=$1 name=$2 detail=$3
    if [ "$verdict" = FAIL ] && listed_misses | grep -qxF -- "$name"; then
        verdict=MISS
        seen_misses="$seen_misses$name "
    fi
    case $verdict in
        PASS) passed=$((passed + 1)) ;;
        MISS) missed=$((missed + 1)) ;;
        *) failed=$((failed + 1)) ;;
    esac
    echo "$verdict $name: $detail"
}

# Fail every listed miss that the run did not see fail, since it passed or never ran
check_misses() {
    local name
    if [ ! -r "$misses_file" ]; then
        echo "FAIL $misses_file: cannot be read"
        failed=$((failed + 1))
        return
    fi
    while read -r name; do
        case $seen_misses in
            *" $name "*) ;;
            *)
                echo "FAIL $name: listed in $misses_file, but the run did not see it fail"
                failed=$((failed + 1))
                ;;
        esac
    done < <(listed_misses)
}
