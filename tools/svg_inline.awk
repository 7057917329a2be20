/^\.l[0-9]+\{$/ { name = substr($0, 2, length($0) - 2); style = ""; inside = 1; next }
inside && /^\}$/ { styles[name] = style; inside = 0; next }
inside { line = $0; sub(/^ +/, "", line); style = style line; next }
{
    while (match($0, /class="l[0-9]+"( style=")?/)) {
        name = substr($0, RSTART + 7, RLENGTH)
        sub(/".*/, "", name)
        if (!(name in styles)) {
            print "svg_inline: no style for class " name " on line " NR > "/dev/stderr"
            failed = 1
            exit 1
        }
        tail = substr($0, RSTART + RLENGTH)
        if (RLENGTH > length(name) + 9)
            $0 = substr($0, 1, RSTART - 1) "style=\"" styles[name] tail
        else
            $0 = substr($0, 1, RSTART - 1) "style=\"" styles[name] "\"" tail
    }
    print
}
END { if (failed) exit 1 }
