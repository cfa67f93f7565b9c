* haburst bridge tran ff125
.lib cornerMOSlv.lib mos_ff
.include "hb_swrow.pex.spice"
.temp 125.0
vc1 n_c1 0 pwl(0n 0 12n 0 12.001n 1.32)
vc2 n_c2 0 pwl(0n 0 24n 0 24.001n 1.32)
vc3 n_c3 0 pwl(0n 0 36n 0 36.001n 1.32)
vc4 n_c4 0 pwl(0n 0 48n 0 48.001n 1.32)
vc5 n_c5 0 pwl(0n 0 60n 0 60.001n 1.32)
vc6 n_c6 0 pwl(0n 0 72n 0 72.001n 1.32)
vc7 n_c7 0 pwl(0n 0 84n 0 84.001n 1.32)
vc8 n_c8 0 pwl(0n 0 96n 0 96.001n 1.32)
vc9 n_c9 0 pwl(0n 0 108n 0 108.001n 1.32)
vc10 n_c10 0 pwl(0n 0 120n 0 120.001n 1.32)
vc11 n_c11 0 pwl(0n 0 132n 0 132.001n 1.32)
vc12 n_c12 0 pwl(0n 0 144n 0 144.001n 1.32)
vc13 n_c13 0 pwl(0n 0 156n 0 156.001n 1.32)
vc14 n_c14 0 pwl(0n 0 168n 0 168.001n 1.32)
vc15 n_c15 0 pwl(0n 0 180n 0 180.001n 1.32)
vc16 n_c16 0 pwl(0n 0 192n 0 192.001n 1.32)
vd1 n_d1 0 pwl(0n 0 1n 0 1.19992n 1.32 3n 1.32 3.15809n 0 5n 0 5.19992n 1.32 6n 1.32 6.15809n 0 7n 0 7.19992n 1.32 9n 1.32 9.15809n 0 10n 0 10.1999n 1.32 11n 1.32 11.1581n 0 13n 0 13.1999n 1.32 15n 1.32 15.1581n 0 17n 0 17.1999n 1.32 18n 1.32 18.1581n 0 19n 0 19.1999n 1.32 21n 1.32 21.1581n 0 22n 0 22.1999n 1.32 23n 1.32 23.1581n 0 25n 0 25.1999n 1.32 27n 1.32 27.1581n 0 29n 0 29.1999n 1.32 30n 1.32 30.1581n 0 31n 0 31.1999n 1.32 33n 1.32 33.1581n 0 34n 0 34.1999n 1.32 35n 1.32 35.1581n 0 37n 0 37.1999n 1.32 39n 1.32 39.1581n 0 41n 0 41.1999n 1.32 42n 1.32 42.1581n 0 43n 0 43.1999n 1.32 45n 1.32 45.1581n 0 46n 0 46.1999n 1.32 47n 1.32 47.1581n 0 49n 0 49.1999n 1.32 51n 1.32 51.1581n 0 53n 0 53.1999n 1.32 54n 1.32 54.1581n 0 55n 0 55.1999n 1.32 57n 1.32 57.1581n 0 58n 0 58.1999n 1.32 59n 1.32 59.1581n 0 61n 0 61.1999n 1.32 63n 1.32 63.1581n 0 65n 0 65.1999n 1.32 66n 1.32 66.1581n 0 67n 0 67.1999n 1.32 69n 1.32 69.1581n 0 70n 0 70.1999n 1.32 71n 1.32 71.1581n 0 73n 0 73.1999n 1.32 75n 1.32 75.1581n 0 77n 0 77.1999n 1.32 78n 1.32 78.1581n 0 79n 0 79.1999n 1.32 81n 1.32 81.1581n 0 82n 0 82.1999n 1.32 83n 1.32 83.1581n 0 85n 0 85.1999n 1.32 87n 1.32 87.1581n 0 89n 0 89.1999n 1.32 90n 1.32 90.1581n 0 91n 0 91.1999n 1.32 93n 1.32 93.1581n 0 94n 0 94.1999n 1.32 95n 1.32 95.1581n 0 97n 0 97.1999n 1.32 99n 1.32 99.1581n 0 101n 0 101.2n 1.32 102n 1.32 102.158n 0 103n 0 103.2n 1.32 105n 1.32 105.158n 0 106n 0 106.2n 1.32 107n 1.32 107.158n 0 109n 0 109.2n 1.32 111n 1.32 111.158n 0 113n 0 113.2n 1.32 114n 1.32 114.158n 0 115n 0 115.2n 1.32 117n 1.32 117.158n 0 118n 0 118.2n 1.32 119n 1.32 119.158n 0 121n 0 121.2n 1.32 123n 1.32 123.158n 0 125n 0 125.2n 1.32 126n 1.32 126.158n 0 127n 0 127.2n 1.32 129n 1.32 129.158n 0 130n 0 130.2n 1.32 131n 1.32 131.158n 0 133n 0 133.2n 1.32 135n 1.32 135.158n 0 137n 0 137.2n 1.32 138n 1.32 138.158n 0 139n 0 139.2n 1.32 141n 1.32 141.158n 0 142n 0 142.2n 1.32 143n 1.32 143.158n 0 145n 0 145.2n 1.32 147n 1.32 147.158n 0 149n 0 149.2n 1.32 150n 1.32 150.158n 0 151n 0 151.2n 1.32 153n 1.32 153.158n 0 154n 0 154.2n 1.32 155n 1.32 155.158n 0 157n 0 157.2n 1.32 159n 1.32 159.158n 0 161n 0 161.2n 1.32 162n 1.32 162.158n 0 163n 0 163.2n 1.32 165n 1.32 165.158n 0 166n 0 166.2n 1.32 167n 1.32 167.158n 0 169n 0 169.2n 1.32 171n 1.32 171.158n 0 173n 0 173.2n 1.32 174n 1.32 174.158n 0 175n 0 175.2n 1.32 177n 1.32 177.158n 0 178n 0 178.2n 1.32 179n 1.32 179.158n 0 181n 0 181.2n 1.32 183n 1.32 183.158n 0 185n 0 185.2n 1.32 186n 1.32 186.158n 0 187n 0 187.2n 1.32 189n 1.32 189.158n 0 190n 0 190.2n 1.32 191n 1.32 191.158n 0 193n 0 193.2n 1.32 195n 1.32 195.158n 0 197n 0 197.2n 1.32 198n 1.32 198.158n 0 199n 0 199.2n 1.32 201n 1.32 201.158n 0 202n 0 202.2n 1.32 203n 1.32 203.158n 0 204n 0)
vd2 n_d2 0 pwl(0n 1.32 1n 1.32 1.15843n 0 3n 0 3.20037n 1.32 5n 1.32 5.15843n 0 6n 0 6.20037n 1.32 7n 1.32 7.15843n 0 9n 0 9.20037n 1.32 10n 1.32 10.1584n 0 11n 0 11.2004n 1.32 13n 1.32 13.1584n 0 15n 0 15.2004n 1.32 17n 1.32 17.1584n 0 18n 0 18.2004n 1.32 19n 1.32 19.1584n 0 21n 0 21.2004n 1.32 22n 1.32 22.1584n 0 23n 0 23.2004n 1.32 25n 1.32 25.1584n 0 27n 0 27.2004n 1.32 29n 1.32 29.1584n 0 30n 0 30.2004n 1.32 31n 1.32 31.1584n 0 33n 0 33.2004n 1.32 34n 1.32 34.1584n 0 35n 0 35.2004n 1.32 37n 1.32 37.1584n 0 39n 0 39.2004n 1.32 41n 1.32 41.1584n 0 42n 0 42.2004n 1.32 43n 1.32 43.1584n 0 45n 0 45.2004n 1.32 46n 1.32 46.1584n 0 47n 0 47.2004n 1.32 49n 1.32 49.1584n 0 51n 0 51.2004n 1.32 53n 1.32 53.1584n 0 54n 0 54.2004n 1.32 55n 1.32 55.1584n 0 57n 0 57.2004n 1.32 58n 1.32 58.1584n 0 59n 0 59.2004n 1.32 61n 1.32 61.1584n 0 63n 0 63.2004n 1.32 65n 1.32 65.1584n 0 66n 0 66.2004n 1.32 67n 1.32 67.1584n 0 69n 0 69.2004n 1.32 70n 1.32 70.1584n 0 71n 0 71.2004n 1.32 73n 1.32 73.1584n 0 75n 0 75.2004n 1.32 77n 1.32 77.1584n 0 78n 0 78.2004n 1.32 79n 1.32 79.1584n 0 81n 0 81.2004n 1.32 82n 1.32 82.1584n 0 83n 0 83.2004n 1.32 85n 1.32 85.1584n 0 87n 0 87.2004n 1.32 89n 1.32 89.1584n 0 90n 0 90.2004n 1.32 91n 1.32 91.1584n 0 93n 0 93.2004n 1.32 94n 1.32 94.1584n 0 95n 0 95.2004n 1.32 97n 1.32 97.1584n 0 99n 0 99.2004n 1.32 101n 1.32 101.158n 0 102n 0 102.2n 1.32 103n 1.32 103.158n 0 105n 0 105.2n 1.32 106n 1.32 106.158n 0 107n 0 107.2n 1.32 109n 1.32 109.158n 0 111n 0 111.2n 1.32 113n 1.32 113.158n 0 114n 0 114.2n 1.32 115n 1.32 115.158n 0 117n 0 117.2n 1.32 118n 1.32 118.158n 0 119n 0 119.2n 1.32 121n 1.32 121.158n 0 123n 0 123.2n 1.32 125n 1.32 125.158n 0 126n 0 126.2n 1.32 127n 1.32 127.158n 0 129n 0 129.2n 1.32 130n 1.32 130.158n 0 131n 0 131.2n 1.32 133n 1.32 133.158n 0 135n 0 135.2n 1.32 137n 1.32 137.158n 0 138n 0 138.2n 1.32 139n 1.32 139.158n 0 141n 0 141.2n 1.32 142n 1.32 142.158n 0 143n 0 143.2n 1.32 145n 1.32 145.158n 0 147n 0 147.2n 1.32 149n 1.32 149.158n 0 150n 0 150.2n 1.32 151n 1.32 151.158n 0 153n 0 153.2n 1.32 154n 1.32 154.158n 0 155n 0 155.2n 1.32 157n 1.32 157.158n 0 159n 0 159.2n 1.32 161n 1.32 161.158n 0 162n 0 162.2n 1.32 163n 1.32 163.158n 0 165n 0 165.2n 1.32 166n 1.32 166.158n 0 167n 0 167.2n 1.32 169n 1.32 169.158n 0 171n 0 171.2n 1.32 173n 1.32 173.158n 0 174n 0 174.2n 1.32 175n 1.32 175.158n 0 177n 0 177.2n 1.32 178n 1.32 178.158n 0 179n 0 179.2n 1.32 181n 1.32 181.158n 0 183n 0 183.2n 1.32 185n 1.32 185.158n 0 186n 0 186.2n 1.32 187n 1.32 187.158n 0 189n 0 189.2n 1.32 190n 1.32 190.158n 0 191n 0 191.2n 1.32 193n 1.32 193.158n 0 195n 0 195.2n 1.32 197n 1.32 197.158n 0 198n 0 198.2n 1.32 199n 1.32 199.158n 0 201n 0 201.2n 1.32 202n 1.32 202.158n 0 203n 0 203.2n 1.32 204n 1.32)
vg1 n_g1 0 pwl(0n 1.32 1n 1.32 1.19088n 0 3n 0 3.24265n 1.32 5n 1.32 5.19088n 0 6n 0 6.24265n 1.32 7n 1.32 7.19088n 0 9n 0 9.24265n 1.32 10n 1.32 10.1909n 0 11n 0 11.2426n 1.32 13n 1.32 13.1909n 0 15n 0 15.2426n 1.32 17n 1.32 17.1909n 0 18n 0 18.2426n 1.32 19n 1.32 19.1909n 0 21n 0 21.2426n 1.32 22n 1.32 22.1909n 0 23n 0 23.2426n 1.32 25n 1.32 25.1909n 0 27n 0 27.2426n 1.32 29n 1.32 29.1909n 0 30n 0 30.2426n 1.32 31n 1.32 31.1909n 0 33n 0 33.2426n 1.32 34n 1.32 34.1909n 0 35n 0 35.2426n 1.32 37n 1.32 37.1909n 0 39n 0 39.2426n 1.32 41n 1.32 41.1909n 0 42n 0 42.2426n 1.32 43n 1.32 43.1909n 0 45n 0 45.2426n 1.32 46n 1.32 46.1909n 0 47n 0 47.2426n 1.32 49n 1.32 49.1909n 0 51n 0 51.2426n 1.32 53n 1.32 53.1909n 0 54n 0 54.2426n 1.32 55n 1.32 55.1909n 0 57n 0 57.2426n 1.32 58n 1.32 58.1909n 0 59n 0 59.2426n 1.32 61n 1.32 61.1909n 0 63n 0 63.2426n 1.32 65n 1.32 65.1909n 0 66n 0 66.2426n 1.32 67n 1.32 67.1909n 0 69n 0 69.2426n 1.32 70n 1.32 70.1909n 0 71n 0 71.2426n 1.32 73n 1.32 73.1909n 0 75n 0 75.2426n 1.32 77n 1.32 77.1909n 0 78n 0 78.2426n 1.32 79n 1.32 79.1909n 0 81n 0 81.2426n 1.32 82n 1.32 82.1909n 0 83n 0 83.2426n 1.32 85n 1.32 85.1909n 0 87n 0 87.2426n 1.32 89n 1.32 89.1909n 0 90n 0 90.2426n 1.32 91n 1.32 91.1909n 0 93n 0 93.2426n 1.32 94n 1.32 94.1909n 0 95n 0 95.2426n 1.32 97n 1.32 97.1909n 0 99n 0 99.2426n 1.32 101n 1.32 101.191n 0 102n 0 102.243n 1.32 103n 1.32 103.191n 0 105n 0 105.243n 1.32 106n 1.32 106.191n 0 107n 0 107.243n 1.32 109n 1.32 109.191n 0 111n 0 111.243n 1.32 113n 1.32 113.191n 0 114n 0 114.243n 1.32 115n 1.32 115.191n 0 117n 0 117.243n 1.32 118n 1.32 118.191n 0 119n 0 119.243n 1.32 121n 1.32 121.191n 0 123n 0 123.243n 1.32 125n 1.32 125.191n 0 126n 0 126.243n 1.32 127n 1.32 127.191n 0 129n 0 129.243n 1.32 130n 1.32 130.191n 0 131n 0 131.243n 1.32 133n 1.32 133.191n 0 135n 0 135.243n 1.32 137n 1.32 137.191n 0 138n 0 138.243n 1.32 139n 1.32 139.191n 0 141n 0 141.243n 1.32 142n 1.32 142.191n 0 143n 0 143.243n 1.32 145n 1.32 145.191n 0 147n 0 147.243n 1.32 149n 1.32 149.191n 0 150n 0 150.243n 1.32 151n 1.32 151.191n 0 153n 0 153.243n 1.32 154n 1.32 154.191n 0 155n 0 155.243n 1.32 157n 1.32 157.191n 0 159n 0 159.243n 1.32 161n 1.32 161.191n 0 162n 0 162.243n 1.32 163n 1.32 163.191n 0 165n 0 165.243n 1.32 166n 1.32 166.191n 0 167n 0 167.243n 1.32 169n 1.32 169.191n 0 171n 0 171.243n 1.32 173n 1.32 173.191n 0 174n 0 174.243n 1.32 175n 1.32 175.191n 0 177n 0 177.243n 1.32 178n 1.32 178.191n 0 179n 0 179.243n 1.32 181n 1.32 181.191n 0 183n 0 183.243n 1.32 185n 1.32 185.191n 0 186n 0 186.243n 1.32 187n 1.32 187.191n 0 189n 0 189.243n 1.32 190n 1.32 190.191n 0 191n 0 191.243n 1.32 193n 1.32 193.191n 0 195n 0 195.243n 1.32 197n 1.32 197.191n 0 198n 0 198.243n 1.32 199n 1.32 199.191n 0 201n 0 201.243n 1.32 202n 1.32 202.191n 0 203n 0 203.243n 1.32 204n 1.32)
vg2 n_g2 0 pwl(0n 0 1n 0 1.24265n 1.32 3n 1.32 3.19087n 0 5n 0 5.24265n 1.32 6n 1.32 6.19087n 0 7n 0 7.24265n 1.32 9n 1.32 9.19087n 0 10n 0 10.2426n 1.32 11n 1.32 11.1909n 0 13n 0 13.2426n 1.32 15n 1.32 15.1909n 0 17n 0 17.2426n 1.32 18n 1.32 18.1909n 0 19n 0 19.2426n 1.32 21n 1.32 21.1909n 0 22n 0 22.2426n 1.32 23n 1.32 23.1909n 0 25n 0 25.2426n 1.32 27n 1.32 27.1909n 0 29n 0 29.2426n 1.32 30n 1.32 30.1909n 0 31n 0 31.2426n 1.32 33n 1.32 33.1909n 0 34n 0 34.2426n 1.32 35n 1.32 35.1909n 0 37n 0 37.2426n 1.32 39n 1.32 39.1909n 0 41n 0 41.2426n 1.32 42n 1.32 42.1909n 0 43n 0 43.2426n 1.32 45n 1.32 45.1909n 0 46n 0 46.2426n 1.32 47n 1.32 47.1909n 0 49n 0 49.2426n 1.32 51n 1.32 51.1909n 0 53n 0 53.2426n 1.32 54n 1.32 54.1909n 0 55n 0 55.2426n 1.32 57n 1.32 57.1909n 0 58n 0 58.2426n 1.32 59n 1.32 59.1909n 0 61n 0 61.2426n 1.32 63n 1.32 63.1909n 0 65n 0 65.2426n 1.32 66n 1.32 66.1909n 0 67n 0 67.2426n 1.32 69n 1.32 69.1909n 0 70n 0 70.2426n 1.32 71n 1.32 71.1909n 0 73n 0 73.2426n 1.32 75n 1.32 75.1909n 0 77n 0 77.2426n 1.32 78n 1.32 78.1909n 0 79n 0 79.2426n 1.32 81n 1.32 81.1909n 0 82n 0 82.2426n 1.32 83n 1.32 83.1909n 0 85n 0 85.2426n 1.32 87n 1.32 87.1909n 0 89n 0 89.2426n 1.32 90n 1.32 90.1909n 0 91n 0 91.2426n 1.32 93n 1.32 93.1909n 0 94n 0 94.2426n 1.32 95n 1.32 95.1909n 0 97n 0 97.2426n 1.32 99n 1.32 99.1909n 0 101n 0 101.243n 1.32 102n 1.32 102.191n 0 103n 0 103.243n 1.32 105n 1.32 105.191n 0 106n 0 106.243n 1.32 107n 1.32 107.191n 0 109n 0 109.243n 1.32 111n 1.32 111.191n 0 113n 0 113.243n 1.32 114n 1.32 114.191n 0 115n 0 115.243n 1.32 117n 1.32 117.191n 0 118n 0 118.243n 1.32 119n 1.32 119.191n 0 121n 0 121.243n 1.32 123n 1.32 123.191n 0 125n 0 125.243n 1.32 126n 1.32 126.191n 0 127n 0 127.243n 1.32 129n 1.32 129.191n 0 130n 0 130.243n 1.32 131n 1.32 131.191n 0 133n 0 133.243n 1.32 135n 1.32 135.191n 0 137n 0 137.243n 1.32 138n 1.32 138.191n 0 139n 0 139.243n 1.32 141n 1.32 141.191n 0 142n 0 142.243n 1.32 143n 1.32 143.191n 0 145n 0 145.243n 1.32 147n 1.32 147.191n 0 149n 0 149.243n 1.32 150n 1.32 150.191n 0 151n 0 151.243n 1.32 153n 1.32 153.191n 0 154n 0 154.243n 1.32 155n 1.32 155.191n 0 157n 0 157.243n 1.32 159n 1.32 159.191n 0 161n 0 161.243n 1.32 162n 1.32 162.191n 0 163n 0 163.243n 1.32 165n 1.32 165.191n 0 166n 0 166.243n 1.32 167n 1.32 167.191n 0 169n 0 169.243n 1.32 171n 1.32 171.191n 0 173n 0 173.243n 1.32 174n 1.32 174.191n 0 175n 0 175.243n 1.32 177n 1.32 177.191n 0 178n 0 178.243n 1.32 179n 1.32 179.191n 0 181n 0 181.243n 1.32 183n 1.32 183.191n 0 185n 0 185.243n 1.32 186n 1.32 186.191n 0 187n 0 187.243n 1.32 189n 1.32 189.191n 0 190n 0 190.243n 1.32 191n 1.32 191.191n 0 193n 0 193.243n 1.32 195n 1.32 195.191n 0 197n 0 197.243n 1.32 198n 1.32 198.191n 0 199n 0 199.243n 1.32 201n 1.32 201.191n 0 202n 0 202.243n 1.32 203n 1.32 203.191n 0 204n 0)
vpause n_pause 0 0
vpause_b n_pause_b 0 1.32
vvs n_vs 0 0.4
vgr n_gr 0 0
vvdd n_vdd 0 1.32
vvss n_vss 0 0
rl n_outp n_rl 100.0
vrl n_rl n_outn 0
xdut n_pause n_pause_b n_vdd n_vss n_c1 n_c10 n_c11 n_c12 n_c13 n_c14 n_c15 n_c16 n_c2 n_c3 n_c4 n_c5 n_c6 n_c7 n_c8 n_c9 n_d1 n_d2 n_g1 n_g2 n_vs n_outp n_outn n_gr hb_swrow
.control
set num_threads=1
option reltol=1e-3
option klu
tran 0.025n 204n 0 0.025n
let vd = v(n_outp) - v(n_outn)
set wr_singlescale
wrdata tran.dat vd
echo "RES tran done"
quit
.endc
.end
