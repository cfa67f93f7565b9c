* haburst bridge tran ss-40
.lib cornerMOSlv.lib mos_ss
.include "hb_swrow.pex.spice"
.temp -40.0
vc1 n_c1 0 pwl(0n 0 12n 0 12.001n 1.08)
vc2 n_c2 0 pwl(0n 0 24n 0 24.001n 1.08)
vc3 n_c3 0 pwl(0n 0 36n 0 36.001n 1.08)
vc4 n_c4 0 pwl(0n 0 48n 0 48.001n 1.08)
vc5 n_c5 0 pwl(0n 0 60n 0 60.001n 1.08)
vc6 n_c6 0 pwl(0n 0 72n 0 72.001n 1.08)
vc7 n_c7 0 pwl(0n 0 84n 0 84.001n 1.08)
vc8 n_c8 0 pwl(0n 0 96n 0 96.001n 1.08)
vc9 n_c9 0 pwl(0n 0 108n 0 108.001n 1.08)
vc10 n_c10 0 pwl(0n 0 120n 0 120.001n 1.08)
vc11 n_c11 0 pwl(0n 0 132n 0 132.001n 1.08)
vc12 n_c12 0 pwl(0n 0 144n 0 144.001n 1.08)
vc13 n_c13 0 pwl(0n 0 156n 0 156.001n 1.08)
vc14 n_c14 0 pwl(0n 0 168n 0 168.001n 1.08)
vc15 n_c15 0 pwl(0n 0 180n 0 180.001n 1.08)
vc16 n_c16 0 pwl(0n 0 192n 0 192.001n 1.08)
vd1 n_d1 0 pwl(0n 0 1n 0 1.4111n 1.08 3n 1.08 3.2996n 0 5n 0 5.4111n 1.08 6n 1.08 6.2996n 0 7n 0 7.4111n 1.08 9n 1.08 9.2996n 0 10n 0 10.4111n 1.08 11n 1.08 11.2996n 0 13n 0 13.4111n 1.08 15n 1.08 15.2996n 0 17n 0 17.4111n 1.08 18n 1.08 18.2996n 0 19n 0 19.4111n 1.08 21n 1.08 21.2996n 0 22n 0 22.4111n 1.08 23n 1.08 23.2996n 0 25n 0 25.4111n 1.08 27n 1.08 27.2996n 0 29n 0 29.4111n 1.08 30n 1.08 30.2996n 0 31n 0 31.4111n 1.08 33n 1.08 33.2996n 0 34n 0 34.4111n 1.08 35n 1.08 35.2996n 0 37n 0 37.4111n 1.08 39n 1.08 39.2996n 0 41n 0 41.4111n 1.08 42n 1.08 42.2996n 0 43n 0 43.4111n 1.08 45n 1.08 45.2996n 0 46n 0 46.4111n 1.08 47n 1.08 47.2996n 0 49n 0 49.4111n 1.08 51n 1.08 51.2996n 0 53n 0 53.4111n 1.08 54n 1.08 54.2996n 0 55n 0 55.4111n 1.08 57n 1.08 57.2996n 0 58n 0 58.4111n 1.08 59n 1.08 59.2996n 0 61n 0 61.4111n 1.08 63n 1.08 63.2996n 0 65n 0 65.4111n 1.08 66n 1.08 66.2996n 0 67n 0 67.4111n 1.08 69n 1.08 69.2996n 0 70n 0 70.4111n 1.08 71n 1.08 71.2996n 0 73n 0 73.4111n 1.08 75n 1.08 75.2996n 0 77n 0 77.4111n 1.08 78n 1.08 78.2996n 0 79n 0 79.4111n 1.08 81n 1.08 81.2996n 0 82n 0 82.4111n 1.08 83n 1.08 83.2996n 0 85n 0 85.4111n 1.08 87n 1.08 87.2996n 0 89n 0 89.4111n 1.08 90n 1.08 90.2996n 0 91n 0 91.4111n 1.08 93n 1.08 93.2996n 0 94n 0 94.4111n 1.08 95n 1.08 95.2996n 0 97n 0 97.4111n 1.08 99n 1.08 99.2996n 0 101n 0 101.411n 1.08 102n 1.08 102.3n 0 103n 0 103.411n 1.08 105n 1.08 105.3n 0 106n 0 106.411n 1.08 107n 1.08 107.3n 0 109n 0 109.411n 1.08 111n 1.08 111.3n 0 113n 0 113.411n 1.08 114n 1.08 114.3n 0 115n 0 115.411n 1.08 117n 1.08 117.3n 0 118n 0 118.411n 1.08 119n 1.08 119.3n 0 121n 0 121.411n 1.08 123n 1.08 123.3n 0 125n 0 125.411n 1.08 126n 1.08 126.3n 0 127n 0 127.411n 1.08 129n 1.08 129.3n 0 130n 0 130.411n 1.08 131n 1.08 131.3n 0 133n 0 133.411n 1.08 135n 1.08 135.3n 0 137n 0 137.411n 1.08 138n 1.08 138.3n 0 139n 0 139.411n 1.08 141n 1.08 141.3n 0 142n 0 142.411n 1.08 143n 1.08 143.3n 0 145n 0 145.411n 1.08 147n 1.08 147.3n 0 149n 0 149.411n 1.08 150n 1.08 150.3n 0 151n 0 151.411n 1.08 153n 1.08 153.3n 0 154n 0 154.411n 1.08 155n 1.08 155.3n 0 157n 0 157.411n 1.08 159n 1.08 159.3n 0 161n 0 161.411n 1.08 162n 1.08 162.3n 0 163n 0 163.411n 1.08 165n 1.08 165.3n 0 166n 0 166.411n 1.08 167n 1.08 167.3n 0 169n 0 169.411n 1.08 171n 1.08 171.3n 0 173n 0 173.411n 1.08 174n 1.08 174.3n 0 175n 0 175.411n 1.08 177n 1.08 177.3n 0 178n 0 178.411n 1.08 179n 1.08 179.3n 0 181n 0 181.411n 1.08 183n 1.08 183.3n 0 185n 0 185.411n 1.08 186n 1.08 186.3n 0 187n 0 187.411n 1.08 189n 1.08 189.3n 0 190n 0 190.411n 1.08 191n 1.08 191.3n 0 193n 0 193.411n 1.08 195n 1.08 195.3n 0 197n 0 197.411n 1.08 198n 1.08 198.3n 0 199n 0 199.411n 1.08 201n 1.08 201.3n 0 202n 0 202.411n 1.08 203n 1.08 203.3n 0 204n 0)
vd2 n_d2 0 pwl(0n 1.08 1n 1.08 1.30037n 0 3n 0 3.41217n 1.08 5n 1.08 5.30037n 0 6n 0 6.41217n 1.08 7n 1.08 7.30037n 0 9n 0 9.41217n 1.08 10n 1.08 10.3004n 0 11n 0 11.4122n 1.08 13n 1.08 13.3004n 0 15n 0 15.4122n 1.08 17n 1.08 17.3004n 0 18n 0 18.4122n 1.08 19n 1.08 19.3004n 0 21n 0 21.4122n 1.08 22n 1.08 22.3004n 0 23n 0 23.4122n 1.08 25n 1.08 25.3004n 0 27n 0 27.4122n 1.08 29n 1.08 29.3004n 0 30n 0 30.4122n 1.08 31n 1.08 31.3004n 0 33n 0 33.4122n 1.08 34n 1.08 34.3004n 0 35n 0 35.4122n 1.08 37n 1.08 37.3004n 0 39n 0 39.4122n 1.08 41n 1.08 41.3004n 0 42n 0 42.4122n 1.08 43n 1.08 43.3004n 0 45n 0 45.4122n 1.08 46n 1.08 46.3004n 0 47n 0 47.4122n 1.08 49n 1.08 49.3004n 0 51n 0 51.4122n 1.08 53n 1.08 53.3004n 0 54n 0 54.4122n 1.08 55n 1.08 55.3004n 0 57n 0 57.4122n 1.08 58n 1.08 58.3004n 0 59n 0 59.4122n 1.08 61n 1.08 61.3004n 0 63n 0 63.4122n 1.08 65n 1.08 65.3004n 0 66n 0 66.4122n 1.08 67n 1.08 67.3004n 0 69n 0 69.4122n 1.08 70n 1.08 70.3004n 0 71n 0 71.4122n 1.08 73n 1.08 73.3004n 0 75n 0 75.4122n 1.08 77n 1.08 77.3004n 0 78n 0 78.4122n 1.08 79n 1.08 79.3004n 0 81n 0 81.4122n 1.08 82n 1.08 82.3004n 0 83n 0 83.4122n 1.08 85n 1.08 85.3004n 0 87n 0 87.4122n 1.08 89n 1.08 89.3004n 0 90n 0 90.4122n 1.08 91n 1.08 91.3004n 0 93n 0 93.4122n 1.08 94n 1.08 94.3004n 0 95n 0 95.4122n 1.08 97n 1.08 97.3004n 0 99n 0 99.4122n 1.08 101n 1.08 101.3n 0 102n 0 102.412n 1.08 103n 1.08 103.3n 0 105n 0 105.412n 1.08 106n 1.08 106.3n 0 107n 0 107.412n 1.08 109n 1.08 109.3n 0 111n 0 111.412n 1.08 113n 1.08 113.3n 0 114n 0 114.412n 1.08 115n 1.08 115.3n 0 117n 0 117.412n 1.08 118n 1.08 118.3n 0 119n 0 119.412n 1.08 121n 1.08 121.3n 0 123n 0 123.412n 1.08 125n 1.08 125.3n 0 126n 0 126.412n 1.08 127n 1.08 127.3n 0 129n 0 129.412n 1.08 130n 1.08 130.3n 0 131n 0 131.412n 1.08 133n 1.08 133.3n 0 135n 0 135.412n 1.08 137n 1.08 137.3n 0 138n 0 138.412n 1.08 139n 1.08 139.3n 0 141n 0 141.412n 1.08 142n 1.08 142.3n 0 143n 0 143.412n 1.08 145n 1.08 145.3n 0 147n 0 147.412n 1.08 149n 1.08 149.3n 0 150n 0 150.412n 1.08 151n 1.08 151.3n 0 153n 0 153.412n 1.08 154n 1.08 154.3n 0 155n 0 155.412n 1.08 157n 1.08 157.3n 0 159n 0 159.412n 1.08 161n 1.08 161.3n 0 162n 0 162.412n 1.08 163n 1.08 163.3n 0 165n 0 165.412n 1.08 166n 1.08 166.3n 0 167n 0 167.412n 1.08 169n 1.08 169.3n 0 171n 0 171.412n 1.08 173n 1.08 173.3n 0 174n 0 174.412n 1.08 175n 1.08 175.3n 0 177n 0 177.412n 1.08 178n 1.08 178.3n 0 179n 0 179.412n 1.08 181n 1.08 181.3n 0 183n 0 183.412n 1.08 185n 1.08 185.3n 0 186n 0 186.412n 1.08 187n 1.08 187.3n 0 189n 0 189.412n 1.08 190n 1.08 190.3n 0 191n 0 191.412n 1.08 193n 1.08 193.3n 0 195n 0 195.412n 1.08 197n 1.08 197.3n 0 198n 0 198.412n 1.08 199n 1.08 199.3n 0 201n 0 201.412n 1.08 202n 1.08 202.3n 0 203n 0 203.412n 1.08 204n 1.08)
vg1 n_g1 0 pwl(0n 1.08 1n 1.08 1.36046n 0 3n 0 3.49645n 1.08 5n 1.08 5.36046n 0 6n 0 6.49645n 1.08 7n 1.08 7.36046n 0 9n 0 9.49645n 1.08 10n 1.08 10.3605n 0 11n 0 11.4964n 1.08 13n 1.08 13.3605n 0 15n 0 15.4964n 1.08 17n 1.08 17.3605n 0 18n 0 18.4964n 1.08 19n 1.08 19.3605n 0 21n 0 21.4964n 1.08 22n 1.08 22.3605n 0 23n 0 23.4964n 1.08 25n 1.08 25.3605n 0 27n 0 27.4964n 1.08 29n 1.08 29.3605n 0 30n 0 30.4964n 1.08 31n 1.08 31.3605n 0 33n 0 33.4964n 1.08 34n 1.08 34.3605n 0 35n 0 35.4964n 1.08 37n 1.08 37.3605n 0 39n 0 39.4964n 1.08 41n 1.08 41.3605n 0 42n 0 42.4964n 1.08 43n 1.08 43.3605n 0 45n 0 45.4964n 1.08 46n 1.08 46.3605n 0 47n 0 47.4964n 1.08 49n 1.08 49.3605n 0 51n 0 51.4964n 1.08 53n 1.08 53.3605n 0 54n 0 54.4964n 1.08 55n 1.08 55.3605n 0 57n 0 57.4964n 1.08 58n 1.08 58.3605n 0 59n 0 59.4964n 1.08 61n 1.08 61.3605n 0 63n 0 63.4964n 1.08 65n 1.08 65.3605n 0 66n 0 66.4964n 1.08 67n 1.08 67.3605n 0 69n 0 69.4964n 1.08 70n 1.08 70.3605n 0 71n 0 71.4964n 1.08 73n 1.08 73.3605n 0 75n 0 75.4964n 1.08 77n 1.08 77.3605n 0 78n 0 78.4964n 1.08 79n 1.08 79.3605n 0 81n 0 81.4964n 1.08 82n 1.08 82.3605n 0 83n 0 83.4964n 1.08 85n 1.08 85.3605n 0 87n 0 87.4964n 1.08 89n 1.08 89.3605n 0 90n 0 90.4964n 1.08 91n 1.08 91.3605n 0 93n 0 93.4964n 1.08 94n 1.08 94.3605n 0 95n 0 95.4964n 1.08 97n 1.08 97.3605n 0 99n 0 99.4964n 1.08 101n 1.08 101.36n 0 102n 0 102.496n 1.08 103n 1.08 103.36n 0 105n 0 105.496n 1.08 106n 1.08 106.36n 0 107n 0 107.496n 1.08 109n 1.08 109.36n 0 111n 0 111.496n 1.08 113n 1.08 113.36n 0 114n 0 114.496n 1.08 115n 1.08 115.36n 0 117n 0 117.496n 1.08 118n 1.08 118.36n 0 119n 0 119.496n 1.08 121n 1.08 121.36n 0 123n 0 123.496n 1.08 125n 1.08 125.36n 0 126n 0 126.496n 1.08 127n 1.08 127.36n 0 129n 0 129.496n 1.08 130n 1.08 130.36n 0 131n 0 131.496n 1.08 133n 1.08 133.36n 0 135n 0 135.496n 1.08 137n 1.08 137.36n 0 138n 0 138.496n 1.08 139n 1.08 139.36n 0 141n 0 141.496n 1.08 142n 1.08 142.36n 0 143n 0 143.496n 1.08 145n 1.08 145.36n 0 147n 0 147.496n 1.08 149n 1.08 149.36n 0 150n 0 150.496n 1.08 151n 1.08 151.36n 0 153n 0 153.496n 1.08 154n 1.08 154.36n 0 155n 0 155.496n 1.08 157n 1.08 157.36n 0 159n 0 159.496n 1.08 161n 1.08 161.36n 0 162n 0 162.496n 1.08 163n 1.08 163.36n 0 165n 0 165.496n 1.08 166n 1.08 166.36n 0 167n 0 167.496n 1.08 169n 1.08 169.36n 0 171n 0 171.496n 1.08 173n 1.08 173.36n 0 174n 0 174.496n 1.08 175n 1.08 175.36n 0 177n 0 177.496n 1.08 178n 1.08 178.36n 0 179n 0 179.496n 1.08 181n 1.08 181.36n 0 183n 0 183.496n 1.08 185n 1.08 185.36n 0 186n 0 186.496n 1.08 187n 1.08 187.36n 0 189n 0 189.496n 1.08 190n 1.08 190.36n 0 191n 0 191.496n 1.08 193n 1.08 193.36n 0 195n 0 195.496n 1.08 197n 1.08 197.36n 0 198n 0 198.496n 1.08 199n 1.08 199.36n 0 201n 0 201.496n 1.08 202n 1.08 202.36n 0 203n 0 203.496n 1.08 204n 1.08)
vg2 n_g2 0 pwl(0n 0 1n 0 1.49644n 1.08 3n 1.08 3.36046n 0 5n 0 5.49644n 1.08 6n 1.08 6.36046n 0 7n 0 7.49644n 1.08 9n 1.08 9.36046n 0 10n 0 10.4964n 1.08 11n 1.08 11.3605n 0 13n 0 13.4964n 1.08 15n 1.08 15.3605n 0 17n 0 17.4964n 1.08 18n 1.08 18.3605n 0 19n 0 19.4964n 1.08 21n 1.08 21.3605n 0 22n 0 22.4964n 1.08 23n 1.08 23.3605n 0 25n 0 25.4964n 1.08 27n 1.08 27.3605n 0 29n 0 29.4964n 1.08 30n 1.08 30.3605n 0 31n 0 31.4964n 1.08 33n 1.08 33.3605n 0 34n 0 34.4964n 1.08 35n 1.08 35.3605n 0 37n 0 37.4964n 1.08 39n 1.08 39.3605n 0 41n 0 41.4964n 1.08 42n 1.08 42.3605n 0 43n 0 43.4964n 1.08 45n 1.08 45.3605n 0 46n 0 46.4964n 1.08 47n 1.08 47.3605n 0 49n 0 49.4964n 1.08 51n 1.08 51.3605n 0 53n 0 53.4964n 1.08 54n 1.08 54.3605n 0 55n 0 55.4964n 1.08 57n 1.08 57.3605n 0 58n 0 58.4964n 1.08 59n 1.08 59.3605n 0 61n 0 61.4964n 1.08 63n 1.08 63.3605n 0 65n 0 65.4964n 1.08 66n 1.08 66.3605n 0 67n 0 67.4964n 1.08 69n 1.08 69.3605n 0 70n 0 70.4964n 1.08 71n 1.08 71.3605n 0 73n 0 73.4964n 1.08 75n 1.08 75.3605n 0 77n 0 77.4964n 1.08 78n 1.08 78.3605n 0 79n 0 79.4964n 1.08 81n 1.08 81.3605n 0 82n 0 82.4964n 1.08 83n 1.08 83.3605n 0 85n 0 85.4964n 1.08 87n 1.08 87.3605n 0 89n 0 89.4964n 1.08 90n 1.08 90.3605n 0 91n 0 91.4964n 1.08 93n 1.08 93.3605n 0 94n 0 94.4964n 1.08 95n 1.08 95.3605n 0 97n 0 97.4964n 1.08 99n 1.08 99.3605n 0 101n 0 101.496n 1.08 102n 1.08 102.36n 0 103n 0 103.496n 1.08 105n 1.08 105.36n 0 106n 0 106.496n 1.08 107n 1.08 107.36n 0 109n 0 109.496n 1.08 111n 1.08 111.36n 0 113n 0 113.496n 1.08 114n 1.08 114.36n 0 115n 0 115.496n 1.08 117n 1.08 117.36n 0 118n 0 118.496n 1.08 119n 1.08 119.36n 0 121n 0 121.496n 1.08 123n 1.08 123.36n 0 125n 0 125.496n 1.08 126n 1.08 126.36n 0 127n 0 127.496n 1.08 129n 1.08 129.36n 0 130n 0 130.496n 1.08 131n 1.08 131.36n 0 133n 0 133.496n 1.08 135n 1.08 135.36n 0 137n 0 137.496n 1.08 138n 1.08 138.36n 0 139n 0 139.496n 1.08 141n 1.08 141.36n 0 142n 0 142.496n 1.08 143n 1.08 143.36n 0 145n 0 145.496n 1.08 147n 1.08 147.36n 0 149n 0 149.496n 1.08 150n 1.08 150.36n 0 151n 0 151.496n 1.08 153n 1.08 153.36n 0 154n 0 154.496n 1.08 155n 1.08 155.36n 0 157n 0 157.496n 1.08 159n 1.08 159.36n 0 161n 0 161.496n 1.08 162n 1.08 162.36n 0 163n 0 163.496n 1.08 165n 1.08 165.36n 0 166n 0 166.496n 1.08 167n 1.08 167.36n 0 169n 0 169.496n 1.08 171n 1.08 171.36n 0 173n 0 173.496n 1.08 174n 1.08 174.36n 0 175n 0 175.496n 1.08 177n 1.08 177.36n 0 178n 0 178.496n 1.08 179n 1.08 179.36n 0 181n 0 181.496n 1.08 183n 1.08 183.36n 0 185n 0 185.496n 1.08 186n 1.08 186.36n 0 187n 0 187.496n 1.08 189n 1.08 189.36n 0 190n 0 190.496n 1.08 191n 1.08 191.36n 0 193n 0 193.496n 1.08 195n 1.08 195.36n 0 197n 0 197.496n 1.08 198n 1.08 198.36n 0 199n 0 199.496n 1.08 201n 1.08 201.36n 0 202n 0 202.496n 1.08 203n 1.08 203.36n 0 204n 0)
vpause n_pause 0 0
vpause_b n_pause_b 0 1.08
vvs n_vs 0 0.4
vgr n_gr 0 0
vvdd n_vdd 0 1.08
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
