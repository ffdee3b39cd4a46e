# Piecewise-linear waves as an ngspice wrdata file
# Input: a corners file of rows "wave time value" (waves 1 to `vectors`, each in time order), then
# the sorted times to write. Output: one row a time, "t v1 t v2 ...", each wave interpolated.
NR == FNR { m = ++count[$1]; ct[$1, m] = $2; cv[$1, m] = $3; next }
{
    t = $1; line = ""
    for (w = 1; w <= vectors; w++) {
        while (at[w] < count[w] && ct[w, at[w] + 1] <= t) at[w]++
        if (at[w] == 0) v = cv[w, 1]
        else if (at[w] == count[w]) v = cv[w, count[w]]
        else {
            a = at[w]
            v = cv[w, a] + (cv[w, a + 1] - cv[w, a]) * (t - ct[w, a]) / (ct[w, a + 1] - ct[w, a])
        }
        line = line sprintf(" %.15e %.9f", t, v)
    }
    print substr(line, 2)
}
