# One console line for each step of the flow as it ends, and the flow's errors as they come.
/^Running .*, stage / { step = $NF }
/^Elapsed time: / && step != "" {
    wall = $3; sub(/\[.*/, "", wall)
    user = $0; sub(/.* user /, "", user); sub(/ .*/, "", user)
    kernel = $0; sub(/.* sys /, "", kernel); sub(/ .*/, "", kernel)
    printf "block %s: done, wall %s, cpu %s s user + %s s system\n", step, wall, user, kernel
    fflush()
    step = ""
}
/^\[ERROR|^Error: / { print; fflush() }
