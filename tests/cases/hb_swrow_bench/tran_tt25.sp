* haburst bridge tran tt25
.lib cornerMOSlv.lib mos_tt
.include "hb_swrow.pex.spice"
.temp 25.0
vc1 n_c1 0 pwl(0n 0 12n 0 12.001n 1.2)
vc2 n_c2 0 pwl(0n 0 24n 0 24.001n 1.2)
vc3 n_c3 0 pwl(0n 0 36n 0 36.001n 1.2)
vc4 n_c4 0 pwl(0n 0 48n 0 48.001n 1.2)
vc5 n_c5 0 pwl(0n 0 60n 0 60.001n 1.2)
vc6 n_c6 0 pwl(0n 0 72n 0 72.001n 1.2)
vc7 n_c7 0 pwl(0n 0 84n 0 84.001n 1.2)
vc8 n_c8 0 pwl(0n 0 96n 0 96.001n 1.2)
vc9 n_c9 0 pwl(0n 0 108n 0 108.001n 1.2)
vc10 n_c10 0 pwl(0n 0 120n 0 120.001n 1.2)
vc11 n_c11 0 pwl(0n 0 132n 0 132.001n 1.2)
vc12 n_c12 0 pwl(0n 0 144n 0 144.001n 1.2)
vc13 n_c13 0 pwl(0n 0 156n 0 156.001n 1.2)
vc14 n_c14 0 pwl(0n 0 168n 0 168.001n 1.2)
vc15 n_c15 0 pwl(0n 0 180n 0 180.001n 1.2)
vc16 n_c16 0 pwl(0n 0 192n 0 192.001n 1.2)
vd1 n_d1 0 pwl(0n 0 1n 0 1.28332n 1.2 3n 1.2 3.2003n 0 5n 0 5.28332n 1.2 6n 1.2 6.2003n 0 7n 0 7.28332n 1.2 9n 1.2 9.2003n 0 10n 0 10.2833n 1.2 11n 1.2 11.2003n 0 13n 0 13.2833n 1.2 15n 1.2 15.2003n 0 17n 0 17.2833n 1.2 18n 1.2 18.2003n 0 19n 0 19.2833n 1.2 21n 1.2 21.2003n 0 22n 0 22.2833n 1.2 23n 1.2 23.2003n 0 25n 0 25.2833n 1.2 27n 1.2 27.2003n 0 29n 0 29.2833n 1.2 30n 1.2 30.2003n 0 31n 0 31.2833n 1.2 33n 1.2 33.2003n 0 34n 0 34.2833n 1.2 35n 1.2 35.2003n 0 37n 0 37.2833n 1.2 39n 1.2 39.2003n 0 41n 0 41.2833n 1.2 42n 1.2 42.2003n 0 43n 0 43.2833n 1.2 45n 1.2 45.2003n 0 46n 0 46.2833n 1.2 47n 1.2 47.2003n 0 49n 0 49.2833n 1.2 51n 1.2 51.2003n 0 53n 0 53.2833n 1.2 54n 1.2 54.2003n 0 55n 0 55.2833n 1.2 57n 1.2 57.2003n 0 58n 0 58.2833n 1.2 59n 1.2 59.2003n 0 61n 0 61.2833n 1.2 63n 1.2 63.2003n 0 65n 0 65.2833n 1.2 66n 1.2 66.2003n 0 67n 0 67.2833n 1.2 69n 1.2 69.2003n 0 70n 0 70.2833n 1.2 71n 1.2 71.2003n 0 73n 0 73.2833n 1.2 75n 1.2 75.2003n 0 77n 0 77.2833n 1.2 78n 1.2 78.2003n 0 79n 0 79.2833n 1.2 81n 1.2 81.2003n 0 82n 0 82.2833n 1.2 83n 1.2 83.2003n 0 85n 0 85.2833n 1.2 87n 1.2 87.2003n 0 89n 0 89.2833n 1.2 90n 1.2 90.2003n 0 91n 0 91.2833n 1.2 93n 1.2 93.2003n 0 94n 0 94.2833n 1.2 95n 1.2 95.2003n 0 97n 0 97.2833n 1.2 99n 1.2 99.2003n 0 101n 0 101.283n 1.2 102n 1.2 102.2n 0 103n 0 103.283n 1.2 105n 1.2 105.2n 0 106n 0 106.283n 1.2 107n 1.2 107.2n 0 109n 0 109.283n 1.2 111n 1.2 111.2n 0 113n 0 113.283n 1.2 114n 1.2 114.2n 0 115n 0 115.283n 1.2 117n 1.2 117.2n 0 118n 0 118.283n 1.2 119n 1.2 119.2n 0 121n 0 121.283n 1.2 123n 1.2 123.2n 0 125n 0 125.283n 1.2 126n 1.2 126.2n 0 127n 0 127.283n 1.2 129n 1.2 129.2n 0 130n 0 130.283n 1.2 131n 1.2 131.2n 0 133n 0 133.283n 1.2 135n 1.2 135.2n 0 137n 0 137.283n 1.2 138n 1.2 138.2n 0 139n 0 139.283n 1.2 141n 1.2 141.2n 0 142n 0 142.283n 1.2 143n 1.2 143.2n 0 145n 0 145.283n 1.2 147n 1.2 147.2n 0 149n 0 149.283n 1.2 150n 1.2 150.2n 0 151n 0 151.283n 1.2 153n 1.2 153.2n 0 154n 0 154.283n 1.2 155n 1.2 155.2n 0 157n 0 157.283n 1.2 159n 1.2 159.2n 0 161n 0 161.283n 1.2 162n 1.2 162.2n 0 163n 0 163.283n 1.2 165n 1.2 165.2n 0 166n 0 166.283n 1.2 167n 1.2 167.2n 0 169n 0 169.283n 1.2 171n 1.2 171.2n 0 173n 0 173.283n 1.2 174n 1.2 174.2n 0 175n 0 175.283n 1.2 177n 1.2 177.2n 0 178n 0 178.283n 1.2 179n 1.2 179.2n 0 181n 0 181.283n 1.2 183n 1.2 183.2n 0 185n 0 185.283n 1.2 186n 1.2 186.2n 0 187n 0 187.283n 1.2 189n 1.2 189.2n 0 190n 0 190.283n 1.2 191n 1.2 191.2n 0 193n 0 193.283n 1.2 195n 1.2 195.2n 0 197n 0 197.283n 1.2 198n 1.2 198.2n 0 199n 0 199.283n 1.2 201n 1.2 201.2n 0 202n 0 202.283n 1.2 203n 1.2 203.2n 0 204n 0)
vd2 n_d2 0 pwl(0n 1.2 1n 1.2 1.20078n 0 3n 0 3.28396n 1.2 5n 1.2 5.20078n 0 6n 0 6.28396n 1.2 7n 1.2 7.20078n 0 9n 0 9.28396n 1.2 10n 1.2 10.2008n 0 11n 0 11.284n 1.2 13n 1.2 13.2008n 0 15n 0 15.284n 1.2 17n 1.2 17.2008n 0 18n 0 18.284n 1.2 19n 1.2 19.2008n 0 21n 0 21.284n 1.2 22n 1.2 22.2008n 0 23n 0 23.284n 1.2 25n 1.2 25.2008n 0 27n 0 27.284n 1.2 29n 1.2 29.2008n 0 30n 0 30.284n 1.2 31n 1.2 31.2008n 0 33n 0 33.284n 1.2 34n 1.2 34.2008n 0 35n 0 35.284n 1.2 37n 1.2 37.2008n 0 39n 0 39.284n 1.2 41n 1.2 41.2008n 0 42n 0 42.284n 1.2 43n 1.2 43.2008n 0 45n 0 45.284n 1.2 46n 1.2 46.2008n 0 47n 0 47.284n 1.2 49n 1.2 49.2008n 0 51n 0 51.284n 1.2 53n 1.2 53.2008n 0 54n 0 54.284n 1.2 55n 1.2 55.2008n 0 57n 0 57.284n 1.2 58n 1.2 58.2008n 0 59n 0 59.284n 1.2 61n 1.2 61.2008n 0 63n 0 63.284n 1.2 65n 1.2 65.2008n 0 66n 0 66.284n 1.2 67n 1.2 67.2008n 0 69n 0 69.284n 1.2 70n 1.2 70.2008n 0 71n 0 71.284n 1.2 73n 1.2 73.2008n 0 75n 0 75.284n 1.2 77n 1.2 77.2008n 0 78n 0 78.284n 1.2 79n 1.2 79.2008n 0 81n 0 81.284n 1.2 82n 1.2 82.2008n 0 83n 0 83.284n 1.2 85n 1.2 85.2008n 0 87n 0 87.284n 1.2 89n 1.2 89.2008n 0 90n 0 90.284n 1.2 91n 1.2 91.2008n 0 93n 0 93.284n 1.2 94n 1.2 94.2008n 0 95n 0 95.284n 1.2 97n 1.2 97.2008n 0 99n 0 99.284n 1.2 101n 1.2 101.201n 0 102n 0 102.284n 1.2 103n 1.2 103.201n 0 105n 0 105.284n 1.2 106n 1.2 106.201n 0 107n 0 107.284n 1.2 109n 1.2 109.201n 0 111n 0 111.284n 1.2 113n 1.2 113.201n 0 114n 0 114.284n 1.2 115n 1.2 115.201n 0 117n 0 117.284n 1.2 118n 1.2 118.201n 0 119n 0 119.284n 1.2 121n 1.2 121.201n 0 123n 0 123.284n 1.2 125n 1.2 125.201n 0 126n 0 126.284n 1.2 127n 1.2 127.201n 0 129n 0 129.284n 1.2 130n 1.2 130.201n 0 131n 0 131.284n 1.2 133n 1.2 133.201n 0 135n 0 135.284n 1.2 137n 1.2 137.201n 0 138n 0 138.284n 1.2 139n 1.2 139.201n 0 141n 0 141.284n 1.2 142n 1.2 142.201n 0 143n 0 143.284n 1.2 145n 1.2 145.201n 0 147n 0 147.284n 1.2 149n 1.2 149.201n 0 150n 0 150.284n 1.2 151n 1.2 151.201n 0 153n 0 153.284n 1.2 154n 1.2 154.201n 0 155n 0 155.284n 1.2 157n 1.2 157.201n 0 159n 0 159.284n 1.2 161n 1.2 161.201n 0 162n 0 162.284n 1.2 163n 1.2 163.201n 0 165n 0 165.284n 1.2 166n 1.2 166.201n 0 167n 0 167.284n 1.2 169n 1.2 169.201n 0 171n 0 171.284n 1.2 173n 1.2 173.201n 0 174n 0 174.284n 1.2 175n 1.2 175.201n 0 177n 0 177.284n 1.2 178n 1.2 178.201n 0 179n 0 179.284n 1.2 181n 1.2 181.201n 0 183n 0 183.284n 1.2 185n 1.2 185.201n 0 186n 0 186.284n 1.2 187n 1.2 187.201n 0 189n 0 189.284n 1.2 190n 1.2 190.201n 0 191n 0 191.284n 1.2 193n 1.2 193.201n 0 195n 0 195.284n 1.2 197n 1.2 197.201n 0 198n 0 198.284n 1.2 199n 1.2 199.201n 0 201n 0 201.284n 1.2 202n 1.2 202.201n 0 203n 0 203.284n 1.2 204n 1.2)
vg1 n_g1 0 pwl(0n 1.2 1n 1.2 1.24173n 0 3n 0 3.34307n 1.2 5n 1.2 5.24173n 0 6n 0 6.34307n 1.2 7n 1.2 7.24173n 0 9n 0 9.34307n 1.2 10n 1.2 10.2417n 0 11n 0 11.3431n 1.2 13n 1.2 13.2417n 0 15n 0 15.3431n 1.2 17n 1.2 17.2417n 0 18n 0 18.3431n 1.2 19n 1.2 19.2417n 0 21n 0 21.3431n 1.2 22n 1.2 22.2417n 0 23n 0 23.3431n 1.2 25n 1.2 25.2417n 0 27n 0 27.3431n 1.2 29n 1.2 29.2417n 0 30n 0 30.3431n 1.2 31n 1.2 31.2417n 0 33n 0 33.3431n 1.2 34n 1.2 34.2417n 0 35n 0 35.3431n 1.2 37n 1.2 37.2417n 0 39n 0 39.3431n 1.2 41n 1.2 41.2417n 0 42n 0 42.3431n 1.2 43n 1.2 43.2417n 0 45n 0 45.3431n 1.2 46n 1.2 46.2417n 0 47n 0 47.3431n 1.2 49n 1.2 49.2417n 0 51n 0 51.3431n 1.2 53n 1.2 53.2417n 0 54n 0 54.3431n 1.2 55n 1.2 55.2417n 0 57n 0 57.3431n 1.2 58n 1.2 58.2417n 0 59n 0 59.3431n 1.2 61n 1.2 61.2417n 0 63n 0 63.3431n 1.2 65n 1.2 65.2417n 0 66n 0 66.3431n 1.2 67n 1.2 67.2417n 0 69n 0 69.3431n 1.2 70n 1.2 70.2417n 0 71n 0 71.3431n 1.2 73n 1.2 73.2417n 0 75n 0 75.3431n 1.2 77n 1.2 77.2417n 0 78n 0 78.3431n 1.2 79n 1.2 79.2417n 0 81n 0 81.3431n 1.2 82n 1.2 82.2417n 0 83n 0 83.3431n 1.2 85n 1.2 85.2417n 0 87n 0 87.3431n 1.2 89n 1.2 89.2417n 0 90n 0 90.3431n 1.2 91n 1.2 91.2417n 0 93n 0 93.3431n 1.2 94n 1.2 94.2417n 0 95n 0 95.3431n 1.2 97n 1.2 97.2417n 0 99n 0 99.3431n 1.2 101n 1.2 101.242n 0 102n 0 102.343n 1.2 103n 1.2 103.242n 0 105n 0 105.343n 1.2 106n 1.2 106.242n 0 107n 0 107.343n 1.2 109n 1.2 109.242n 0 111n 0 111.343n 1.2 113n 1.2 113.242n 0 114n 0 114.343n 1.2 115n 1.2 115.242n 0 117n 0 117.343n 1.2 118n 1.2 118.242n 0 119n 0 119.343n 1.2 121n 1.2 121.242n 0 123n 0 123.343n 1.2 125n 1.2 125.242n 0 126n 0 126.343n 1.2 127n 1.2 127.242n 0 129n 0 129.343n 1.2 130n 1.2 130.242n 0 131n 0 131.343n 1.2 133n 1.2 133.242n 0 135n 0 135.343n 1.2 137n 1.2 137.242n 0 138n 0 138.343n 1.2 139n 1.2 139.242n 0 141n 0 141.343n 1.2 142n 1.2 142.242n 0 143n 0 143.343n 1.2 145n 1.2 145.242n 0 147n 0 147.343n 1.2 149n 1.2 149.242n 0 150n 0 150.343n 1.2 151n 1.2 151.242n 0 153n 0 153.343n 1.2 154n 1.2 154.242n 0 155n 0 155.343n 1.2 157n 1.2 157.242n 0 159n 0 159.343n 1.2 161n 1.2 161.242n 0 162n 0 162.343n 1.2 163n 1.2 163.242n 0 165n 0 165.343n 1.2 166n 1.2 166.242n 0 167n 0 167.343n 1.2 169n 1.2 169.242n 0 171n 0 171.343n 1.2 173n 1.2 173.242n 0 174n 0 174.343n 1.2 175n 1.2 175.242n 0 177n 0 177.343n 1.2 178n 1.2 178.242n 0 179n 0 179.343n 1.2 181n 1.2 181.242n 0 183n 0 183.343n 1.2 185n 1.2 185.242n 0 186n 0 186.343n 1.2 187n 1.2 187.242n 0 189n 0 189.343n 1.2 190n 1.2 190.242n 0 191n 0 191.343n 1.2 193n 1.2 193.242n 0 195n 0 195.343n 1.2 197n 1.2 197.242n 0 198n 0 198.343n 1.2 199n 1.2 199.242n 0 201n 0 201.343n 1.2 202n 1.2 202.242n 0 203n 0 203.343n 1.2 204n 1.2)
vg2 n_g2 0 pwl(0n 0 1n 0 1.34307n 1.2 3n 1.2 3.24174n 0 5n 0 5.34307n 1.2 6n 1.2 6.24174n 0 7n 0 7.34307n 1.2 9n 1.2 9.24174n 0 10n 0 10.3431n 1.2 11n 1.2 11.2417n 0 13n 0 13.3431n 1.2 15n 1.2 15.2417n 0 17n 0 17.3431n 1.2 18n 1.2 18.2417n 0 19n 0 19.3431n 1.2 21n 1.2 21.2417n 0 22n 0 22.3431n 1.2 23n 1.2 23.2417n 0 25n 0 25.3431n 1.2 27n 1.2 27.2417n 0 29n 0 29.3431n 1.2 30n 1.2 30.2417n 0 31n 0 31.3431n 1.2 33n 1.2 33.2417n 0 34n 0 34.3431n 1.2 35n 1.2 35.2417n 0 37n 0 37.3431n 1.2 39n 1.2 39.2417n 0 41n 0 41.3431n 1.2 42n 1.2 42.2417n 0 43n 0 43.3431n 1.2 45n 1.2 45.2417n 0 46n 0 46.3431n 1.2 47n 1.2 47.2417n 0 49n 0 49.3431n 1.2 51n 1.2 51.2417n 0 53n 0 53.3431n 1.2 54n 1.2 54.2417n 0 55n 0 55.3431n 1.2 57n 1.2 57.2417n 0 58n 0 58.3431n 1.2 59n 1.2 59.2417n 0 61n 0 61.3431n 1.2 63n 1.2 63.2417n 0 65n 0 65.3431n 1.2 66n 1.2 66.2417n 0 67n 0 67.3431n 1.2 69n 1.2 69.2417n 0 70n 0 70.3431n 1.2 71n 1.2 71.2417n 0 73n 0 73.3431n 1.2 75n 1.2 75.2417n 0 77n 0 77.3431n 1.2 78n 1.2 78.2417n 0 79n 0 79.3431n 1.2 81n 1.2 81.2417n 0 82n 0 82.3431n 1.2 83n 1.2 83.2417n 0 85n 0 85.3431n 1.2 87n 1.2 87.2417n 0 89n 0 89.3431n 1.2 90n 1.2 90.2417n 0 91n 0 91.3431n 1.2 93n 1.2 93.2417n 0 94n 0 94.3431n 1.2 95n 1.2 95.2417n 0 97n 0 97.3431n 1.2 99n 1.2 99.2417n 0 101n 0 101.343n 1.2 102n 1.2 102.242n 0 103n 0 103.343n 1.2 105n 1.2 105.242n 0 106n 0 106.343n 1.2 107n 1.2 107.242n 0 109n 0 109.343n 1.2 111n 1.2 111.242n 0 113n 0 113.343n 1.2 114n 1.2 114.242n 0 115n 0 115.343n 1.2 117n 1.2 117.242n 0 118n 0 118.343n 1.2 119n 1.2 119.242n 0 121n 0 121.343n 1.2 123n 1.2 123.242n 0 125n 0 125.343n 1.2 126n 1.2 126.242n 0 127n 0 127.343n 1.2 129n 1.2 129.242n 0 130n 0 130.343n 1.2 131n 1.2 131.242n 0 133n 0 133.343n 1.2 135n 1.2 135.242n 0 137n 0 137.343n 1.2 138n 1.2 138.242n 0 139n 0 139.343n 1.2 141n 1.2 141.242n 0 142n 0 142.343n 1.2 143n 1.2 143.242n 0 145n 0 145.343n 1.2 147n 1.2 147.242n 0 149n 0 149.343n 1.2 150n 1.2 150.242n 0 151n 0 151.343n 1.2 153n 1.2 153.242n 0 154n 0 154.343n 1.2 155n 1.2 155.242n 0 157n 0 157.343n 1.2 159n 1.2 159.242n 0 161n 0 161.343n 1.2 162n 1.2 162.242n 0 163n 0 163.343n 1.2 165n 1.2 165.242n 0 166n 0 166.343n 1.2 167n 1.2 167.242n 0 169n 0 169.343n 1.2 171n 1.2 171.242n 0 173n 0 173.343n 1.2 174n 1.2 174.242n 0 175n 0 175.343n 1.2 177n 1.2 177.242n 0 178n 0 178.343n 1.2 179n 1.2 179.242n 0 181n 0 181.343n 1.2 183n 1.2 183.242n 0 185n 0 185.343n 1.2 186n 1.2 186.242n 0 187n 0 187.343n 1.2 189n 1.2 189.242n 0 190n 0 190.343n 1.2 191n 1.2 191.242n 0 193n 0 193.343n 1.2 195n 1.2 195.242n 0 197n 0 197.343n 1.2 198n 1.2 198.242n 0 199n 0 199.343n 1.2 201n 1.2 201.242n 0 202n 0 202.343n 1.2 203n 1.2 203.242n 0 204n 0)
vpause n_pause 0 0
vpause_b n_pause_b 0 1.2
vvs n_vs 0 0.4
vgr n_gr 0 0
vvdd n_vdd 0 1.2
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
