vgrid grid 0 pwl(
+ 0 0 1224.00n 0 1224.01n 1 1224.02n 0 1224.03n 1 1224.04n 0 1224.05n 1 1224.06n 0 1224.07n 1 1224.08n 0 1224.09n 1 1224.10n 0
+ 1224.11n 1 1224.12n 0 1224.13n 1 1224.14n 0 1224.15n 1 1224.16n 0 1224.17n 1 1224.18n 0 1224.19n 1 1224.20n 0 1224.21n 1 1224.22n 0
+ 1224.23n 1 1224.24n 0 1224.25n 1 1224.26n 0 1224.27n 1 1224.28n 0 1224.29n 1 1224.30n 0 1224.31n 1 1224.32n 0 1224.33n 1 1224.34n 0
+ 1224.35n 1 1224.36n 0 1224.37n 1 1224.38n 0 1224.39n 1 1224.40n 0 1224.41n 1 1224.42n 0 1224.43n 1 1224.44n 0 1224.45n 1 1224.46n 0
+ 1224.47n 1 1224.48n 0 1224.49n 1 1224.50n 0 1224.51n 1 1224.52n 0 1224.53n 1 1224.54n 0 1224.55n 1 1224.56n 0 1224.57n 1 1224.58n 0
+ 1224.59n 1 1224.60n 0 1224.61n 1 1224.62n 0 1224.63n 1 1224.64n 0 1224.65n 1 1224.66n 0 1224.67n 1 1224.68n 0 1224.69n 1 1224.70n 0
+ 1224.71n 1 1224.72n 0 1224.73n 1 1224.74n 0 1224.75n 1 1224.76n 0 1224.77n 1 1224.78n 0 1224.79n 1 1224.80n 0 1224.81n 1 1224.82n 0
+ 1224.83n 1 1224.84n 0 1224.85n 1 1224.86n 0 1224.87n 1 1224.88n 0 1224.89n 1 1224.90n 0 1224.91n 1 1224.92n 0 1224.93n 1 1224.94n 0
+ 1224.95n 1 1224.96n 0 1224.97n 1 1224.98n 0 1224.99n 1 1225.00n 0 1225.01n 1 1225.02n 0 1225.03n 1 1225.04n 0 1225.05n 1 1225.06n 0
+ 1225.07n 1 1225.08n 0 1225.09n 1 1225.10n 0 1225.11n 1 1225.12n 0 1225.13n 1 1225.14n 0 1225.15n 1 1225.16n 0 1225.17n 1 1225.18n 0
+ 1225.19n 1 1225.20n 0 1225.21n 1 1225.22n 0 1225.23n 1 1225.24n 0 1225.25n 1 1225.26n 0 1225.27n 1 1225.28n 0 1225.29n 1 1225.30n 0
+ 1225.31n 1 1225.32n 0 1225.33n 1 1225.34n 0 1225.35n 1 1225.36n 0 1225.37n 1 1225.38n 0 1225.39n 1 1225.40n 0 1225.41n 1 1225.42n 0
+ 1225.43n 1 1225.44n 0 1225.45n 1 1225.46n 0 1225.47n 1 1225.48n 0 1225.49n 1 1225.50n 0 1225.51n 1 1225.52n 0 1225.53n 1 1225.54n 0
+ 1225.55n 1 1225.56n 0 1225.57n 1 1225.58n 0 1225.59n 1 1225.60n 0 1225.61n 1 1225.62n 0 1225.63n 1 1225.64n 0 1225.65n 1 1225.66n 0
+ 1225.67n 1 1225.68n 0 1225.69n 1 1225.70n 0 1225.71n 1 1225.72n 0 1225.73n 1 1225.74n 0 1225.75n 1 1225.76n 0 1225.77n 1 1225.78n 0
+ 1225.79n 1 1225.80n 0 1225.81n 1 1225.82n 0 1225.83n 1 1225.84n 0 1225.85n 1 1225.86n 0 1225.87n 1 1225.88n 0 1225.89n 1 1225.90n 0
+ 1225.91n 1 1225.92n 0 1225.93n 1 1225.94n 0 1225.95n 1 1225.96n 0 1225.97n 1 1225.98n 0 1225.99n 1 1226.00n 0 1226.01n 1 1226.02n 0
+ 1226.03n 1 1226.04n 0 1226.05n 1 1226.06n 0 1226.07n 1 1226.08n 0 1226.09n 1 1226.10n 0 1226.11n 1 1226.12n 0 1226.13n 1 1226.14n 0
+ 1226.15n 1 1226.16n 0 1226.17n 1 1226.18n 0 1226.19n 1 1226.20n 0 1226.21n 1 1226.22n 0 1226.23n 1 1226.24n 0 1226.25n 1 1226.26n 0
+ 1226.27n 1 1226.28n 0 1226.29n 1 1226.30n 0 1226.31n 1 1226.32n 0 1226.33n 1 1226.34n 0 1226.35n 1 1226.36n 0 1226.37n 1 1226.38n 0
+ 1226.39n 1 1226.40n 0 1226.41n 1 1226.42n 0 1226.43n 1 1226.44n 0 1226.45n 1 1226.46n 0 1226.47n 1 1226.48n 0 1226.49n 1 1226.50n 0
+ 1226.51n 1 1226.52n 0 1226.53n 1 1226.54n 0 1226.55n 1 1226.56n 0 1226.57n 1 1226.58n 0 1226.59n 1 1226.60n 0 1226.61n 1 1226.62n 0
+ 1226.63n 1 1226.64n 0 1226.65n 1 1226.66n 0 1226.67n 1 1226.68n 0 1226.69n 1 1226.70n 0 1226.71n 1 1226.72n 0 1226.73n 1 1226.74n 0
+ 1226.75n 1 1226.76n 0 1226.77n 1 1226.78n 0 1226.79n 1 1226.80n 0 1226.81n 1 1226.82n 0 1226.83n 1 1226.84n 0 1226.85n 1 1226.86n 0
+ 1226.87n 1 1226.88n 0 1226.89n 1 1226.90n 0 1226.91n 1 1226.92n 0 1226.93n 1 1226.94n 0 1226.95n 1 1226.96n 0 1226.97n 1 1226.98n 0
+ 1226.99n 1 1227.00n 0 1227.01n 1 1227.02n 0 1227.03n 1 1227.04n 0 1227.05n 1 1227.06n 0 1227.07n 1 1227.08n 0 1227.09n 1 1227.10n 0
+ 1227.11n 1 1227.12n 0 1227.13n 1 1227.14n 0 1227.15n 1 1227.16n 0 1227.17n 1 1227.18n 0 1227.19n 1 1227.20n 0 1227.21n 1 1227.22n 0
+ 1227.23n 1 1227.24n 0 1227.25n 1 1227.26n 0 1227.27n 1 1227.28n 0 1227.29n 1 1227.30n 0 1227.31n 1 1227.32n 0 1227.33n 1 1227.34n 0
+ 1227.35n 1 1227.36n 0 1227.37n 1 1227.38n 0 1227.39n 1 1227.40n 0 1227.41n 1 1227.42n 0 1227.43n 1 1227.44n 0 1227.45n 1 1227.46n 0
+ 1227.47n 1 1227.48n 0 1227.49n 1 1227.50n 0 1227.51n 1 1227.52n 0 1227.53n 1 1227.54n 0 1227.55n 1 1227.56n 0 1227.57n 1 1227.58n 0
+ 1227.59n 1 1227.60n 0 1227.61n 1 1227.62n 0 1227.63n 1 1227.64n 0 1227.65n 1 1227.66n 0 1227.67n 1 1227.68n 0 1227.69n 1 1227.70n 0
+ 1227.71n 1 1227.72n 0 1227.73n 1 1227.74n 0 1227.75n 1 1227.76n 0 1227.77n 1 1227.78n 0 1227.79n 1 1227.80n 0 1227.81n 1 1227.82n 0
+ 1227.83n 1 1227.84n 0 1227.85n 1 1227.86n 0 1227.87n 1 1227.88n 0 1227.89n 1 1227.90n 0 1227.91n 1 1227.92n 0 1227.93n 1 1227.94n 0
+ 1227.95n 1 1227.96n 0 1227.97n 1 1227.98n 0 1227.99n 1 1228.00n 0 1228.01n 1 1228.02n 0 1228.03n 1 1228.04n 0 1228.05n 1 1228.06n 0
+ 1228.07n 1 1228.08n 0 1228.09n 1 1228.10n 0 1228.11n 1 1228.12n 0 1228.13n 1 1228.14n 0 1228.15n 1 1228.16n 0 1228.17n 1 1228.18n 0
+ 1228.19n 1 1228.20n 0 1228.21n 1 1228.22n 0 1228.23n 1 1228.24n 0 1228.25n 1 1228.26n 0 1228.27n 1 1228.28n 0 1228.29n 1 1228.30n 0
+ 1228.31n 1 1228.32n 0 1228.33n 1 1228.34n 0 1228.35n 1 1228.36n 0 1228.37n 1 1228.38n 0 1228.39n 1 1228.40n 0 1228.41n 1 1228.42n 0
+ 1228.43n 1 1228.44n 0 1228.45n 1 1228.46n 0 1228.47n 1 1228.48n 0 1228.49n 1 1228.50n 0 1228.51n 1 1228.52n 0 1228.53n 1 1228.54n 0
+ 1228.55n 1 1228.56n 0 1228.57n 1 1228.58n 0 1228.59n 1 1228.60n 0 1228.61n 1 1228.62n 0 1228.63n 1 1228.64n 0 1228.65n 1 1228.66n 0
+ 1228.67n 1 1228.68n 0 1228.69n 1 1228.70n 0 1228.71n 1 1228.72n 0 1228.73n 1 1228.74n 0 1228.75n 1 1228.76n 0 1228.77n 1 1228.78n 0
+ 1228.79n 1 1228.80n 0 1228.81n 1 1228.82n 0 1228.83n 1 1228.84n 0 1228.85n 1 1228.86n 0 1228.87n 1 1228.88n 0 1228.89n 1 1228.90n 0
+ 1228.91n 1 1228.92n 0 1228.93n 1 1228.94n 0 1228.95n 1 1228.96n 0 1228.97n 1 1228.98n 0 1228.99n 1 1229.00n 0 1229.01n 1 1229.02n 0
+ 1229.03n 1 1229.04n 0 1229.05n 1 1229.06n 0 1229.07n 1 1229.08n 0 1229.09n 1 1229.10n 0 1229.11n 1 1229.12n 0 1229.13n 1 1229.14n 0
+ 1229.15n 1 1229.16n 0 1229.17n 1 1229.18n 0 1229.19n 1 1229.20n 0 1229.21n 1 1229.22n 0 1229.23n 1 1229.24n 0 1229.25n 1 1229.26n 0
+ 1229.27n 1 1229.28n 0 1229.29n 1 1229.30n 0 1229.31n 1 1229.32n 0 1229.33n 1 1229.34n 0 1229.35n 1 1229.36n 0 1229.37n 1 1229.38n 0
+ 1229.39n 1 1229.40n 0 1229.41n 1 1229.42n 0 1229.43n 1 1229.44n 0 1229.45n 1 1229.46n 0 1229.47n 1 1229.48n 0 1229.49n 1 1229.50n 0
+ 1229.51n 1 1229.52n 0 1229.53n 1 1229.54n 0 1229.55n 1 1229.56n 0 1229.57n 1 1229.58n 0 1229.59n 1 1229.60n 0 1229.61n 1 1229.62n 0
+ 1229.63n 1 1229.64n 0 1229.65n 1 1229.66n 0 1229.67n 1 1229.68n 0 1229.69n 1 1229.70n 0 1229.71n 1 1229.72n 0 1229.73n 1 1229.74n 0
+ 1229.75n 1 1229.76n 0 1229.77n 1 1229.78n 0 1229.79n 1 1229.80n 0 1229.81n 1 1229.82n 0 1229.83n 1 1229.84n 0 1229.85n 1 1229.86n 0
+ 1229.87n 1 1229.88n 0 1229.89n 1 1229.90n 0 1229.91n 1 1229.92n 0 1229.93n 1 1229.94n 0 1229.95n 1 1229.96n 0 1229.97n 1 1229.98n 0
+ 1229.99n 1 1230.00n 0 1230.01n 1 1230.02n 0 1230.03n 1 1230.04n 0 1230.05n 1 1230.06n 0 1230.07n 1 1230.08n 0 1230.09n 1 1230.10n 0
+ 1230.11n 1 1230.12n 0 1230.13n 1 1230.14n 0 1230.15n 1 1230.16n 0 1230.17n 1 1230.18n 0 1230.19n 1 1230.20n 0 1230.21n 1 1230.22n 0
+ 1230.23n 1 1230.24n 0 1230.25n 1 1230.26n 0 1230.27n 1 1230.28n 0 1230.29n 1 1230.30n 0 1230.31n 1 1230.32n 0 1230.33n 1 1230.34n 0
+ 1230.35n 1 1230.36n 0 1230.37n 1 1230.38n 0 1230.39n 1 1230.40n 0 1230.41n 1 1230.42n 0 1230.43n 1 1230.44n 0 1230.45n 1 1230.46n 0
+ 1230.47n 1 1230.48n 0 1230.49n 1 1230.50n 0 1230.51n 1 1230.52n 0 1230.53n 1 1230.54n 0 1230.55n 1 1230.56n 0 1230.57n 1 1230.58n 0
+ 1230.59n 1 1230.60n 0 1230.61n 1 1230.62n 0 1230.63n 1 1230.64n 0 1230.65n 1 1230.66n 0 1230.67n 1 1230.68n 0 1230.69n 1 1230.70n 0
+ 1230.71n 1 1230.72n 0 1230.73n 1 1230.74n 0 1230.75n 1 1230.76n 0 1230.77n 1 1230.78n 0 1230.79n 1 1230.80n 0 1230.81n 1 1230.82n 0
+ 1230.83n 1 1230.84n 0 1230.85n 1 1230.86n 0 1230.87n 1 1230.88n 0 1230.89n 1 1230.90n 0 1230.91n 1 1230.92n 0 1230.93n 1 1230.94n 0
+ 1230.95n 1 1230.96n 0 1230.97n 1 1230.98n 0 1230.99n 1 1231.00n 0 1231.01n 1 1231.02n 0 1231.03n 1 1231.04n 0 1231.05n 1 1231.06n 0
+ 1231.07n 1 1231.08n 0 1231.09n 1 1231.10n 0 1231.11n 1 1231.12n 0 1231.13n 1 1231.14n 0 1231.15n 1 1231.16n 0 1231.17n 1 1231.18n 0
+ 1231.19n 1 1231.20n 0 1231.21n 1 1231.22n 0 1231.23n 1 1231.24n 0 1231.25n 1 1231.26n 0 1231.27n 1 1231.28n 0 1231.29n 1 1231.30n 0
+ 1231.31n 1 1231.32n 0 1231.33n 1 1231.34n 0 1231.35n 1 1231.36n 0 1231.37n 1 1231.38n 0 1231.39n 1 1231.40n 0 1231.41n 1 1231.42n 0
+ 1231.43n 1 1231.44n 0 1231.45n 1 1231.46n 0 1231.47n 1 1231.48n 0 1231.49n 1 1231.50n 0 1231.51n 1 1231.52n 0 1231.53n 1 1231.54n 0
+ 1231.55n 1 1231.56n 0 1231.57n 1 1231.58n 0 1231.59n 1 1231.60n 0 1231.61n 1 1231.62n 0 1231.63n 1 1231.64n 0 1231.65n 1 1231.66n 0
+ 1231.67n 1 1231.68n 0 1231.69n 1 1231.70n 0 1231.71n 1 1231.72n 0 1231.73n 1 1231.74n 0 1231.75n 1 1231.76n 0 1231.77n 1 1231.78n 0
+ 1231.79n 1 1231.80n 0 1231.81n 1 1231.82n 0 1231.83n 1 1231.84n 0 1231.85n 1 1231.86n 0 1231.87n 1 1231.88n 0 1231.89n 1 1231.90n 0
+ 1231.91n 1 1231.92n 0 1231.93n 1 1231.94n 0 1231.95n 1 1231.96n 0 1231.97n 1 1231.98n 0 1231.99n 1 1232.00n 0 1824.00n 0 1824.01n 1
+ 1824.02n 0 1824.03n 1 1824.04n 0 1824.05n 1 1824.06n 0 1824.07n 1 1824.08n 0 1824.09n 1 1824.10n 0 1824.11n 1 1824.12n 0 1824.13n 1
+ 1824.14n 0 1824.15n 1 1824.16n 0 1824.17n 1 1824.18n 0 1824.19n 1 1824.20n 0 1824.21n 1 1824.22n 0 1824.23n 1 1824.24n 0 1824.25n 1
+ 1824.26n 0 1824.27n 1 1824.28n 0 1824.29n 1 1824.30n 0 1824.31n 1 1824.32n 0 1824.33n 1 1824.34n 0 1824.35n 1 1824.36n 0 1824.37n 1
+ 1824.38n 0 1824.39n 1 1824.40n 0 1824.41n 1 1824.42n 0 1824.43n 1 1824.44n 0 1824.45n 1 1824.46n 0 1824.47n 1 1824.48n 0 1824.49n 1
+ 1824.50n 0 1824.51n 1 1824.52n 0 1824.53n 1 1824.54n 0 1824.55n 1 1824.56n 0 1824.57n 1 1824.58n 0 1824.59n 1 1824.60n 0 1824.61n 1
+ 1824.62n 0 1824.63n 1 1824.64n 0 1824.65n 1 1824.66n 0 1824.67n 1 1824.68n 0 1824.69n 1 1824.70n 0 1824.71n 1 1824.72n 0 1824.73n 1
+ 1824.74n 0 1824.75n 1 1824.76n 0 1824.77n 1 1824.78n 0 1824.79n 1 1824.80n 0 1824.81n 1 1824.82n 0 1824.83n 1 1824.84n 0 1824.85n 1
+ 1824.86n 0 1824.87n 1 1824.88n 0 1824.89n 1 1824.90n 0 1824.91n 1 1824.92n 0 1824.93n 1 1824.94n 0 1824.95n 1 1824.96n 0 1824.97n 1
+ 1824.98n 0 1824.99n 1 1825.00n 0 1825.01n 1 1825.02n 0 1825.03n 1 1825.04n 0 1825.05n 1 1825.06n 0 1825.07n 1 1825.08n 0 1825.09n 1
+ 1825.10n 0 1825.11n 1 1825.12n 0 1825.13n 1 1825.14n 0 1825.15n 1 1825.16n 0 1825.17n 1 1825.18n 0 1825.19n 1 1825.20n 0 1825.21n 1
+ 1825.22n 0 1825.23n 1 1825.24n 0 1825.25n 1 1825.26n 0 1825.27n 1 1825.28n 0 1825.29n 1 1825.30n 0 1825.31n 1 1825.32n 0 1825.33n 1
+ 1825.34n 0 1825.35n 1 1825.36n 0 1825.37n 1 1825.38n 0 1825.39n 1 1825.40n 0 1825.41n 1 1825.42n 0 1825.43n 1 1825.44n 0 1825.45n 1
+ 1825.46n 0 1825.47n 1 1825.48n 0 1825.49n 1 1825.50n 0 1825.51n 1 1825.52n 0 1825.53n 1 1825.54n 0 1825.55n 1 1825.56n 0 1825.57n 1
+ 1825.58n 0 1825.59n 1 1825.60n 0 1825.61n 1 1825.62n 0 1825.63n 1 1825.64n 0 1825.65n 1 1825.66n 0 1825.67n 1 1825.68n 0 1825.69n 1
+ 1825.70n 0 1825.71n 1 1825.72n 0 1825.73n 1 1825.74n 0 1825.75n 1 1825.76n 0 1825.77n 1 1825.78n 0 1825.79n 1 1825.80n 0 1825.81n 1
+ 1825.82n 0 1825.83n 1 1825.84n 0 1825.85n 1 1825.86n 0 1825.87n 1 1825.88n 0 1825.89n 1 1825.90n 0 1825.91n 1 1825.92n 0 1825.93n 1
+ 1825.94n 0 1825.95n 1 1825.96n 0 1825.97n 1 1825.98n 0 1825.99n 1 1826.00n 0 1826.01n 1 1826.02n 0 1826.03n 1 1826.04n 0 1826.05n 1
+ 1826.06n 0 1826.07n 1 1826.08n 0 1826.09n 1 1826.10n 0 1826.11n 1 1826.12n 0 1826.13n 1 1826.14n 0 1826.15n 1 1826.16n 0 1826.17n 1
+ 1826.18n 0 1826.19n 1 1826.20n 0 1826.21n 1 1826.22n 0 1826.23n 1 1826.24n 0 1826.25n 1 1826.26n 0 1826.27n 1 1826.28n 0 1826.29n 1
+ 1826.30n 0 1826.31n 1 1826.32n 0 1826.33n 1 1826.34n 0 1826.35n 1 1826.36n 0 1826.37n 1 1826.38n 0 1826.39n 1 1826.40n 0 1826.41n 1
+ 1826.42n 0 1826.43n 1 1826.44n 0 1826.45n 1 1826.46n 0 1826.47n 1 1826.48n 0 1826.49n 1 1826.50n 0 1826.51n 1 1826.52n 0 1826.53n 1
+ 1826.54n 0 1826.55n 1 1826.56n 0 1826.57n 1 1826.58n 0 1826.59n 1 1826.60n 0 1826.61n 1 1826.62n 0 1826.63n 1 1826.64n 0 1826.65n 1
+ 1826.66n 0 1826.67n 1 1826.68n 0 1826.69n 1 1826.70n 0 1826.71n 1 1826.72n 0 1826.73n 1 1826.74n 0 1826.75n 1 1826.76n 0 1826.77n 1
+ 1826.78n 0 1826.79n 1 1826.80n 0 1826.81n 1 1826.82n 0 1826.83n 1 1826.84n 0 1826.85n 1 1826.86n 0 1826.87n 1 1826.88n 0 1826.89n 1
+ 1826.90n 0 1826.91n 1 1826.92n 0 1826.93n 1 1826.94n 0 1826.95n 1 1826.96n 0 1826.97n 1 1826.98n 0 1826.99n 1 1827.00n 0 1827.01n 1
+ 1827.02n 0 1827.03n 1 1827.04n 0 1827.05n 1 1827.06n 0 1827.07n 1 1827.08n 0 1827.09n 1 1827.10n 0 1827.11n 1 1827.12n 0 1827.13n 1
+ 1827.14n 0 1827.15n 1 1827.16n 0 1827.17n 1 1827.18n 0 1827.19n 1 1827.20n 0 1827.21n 1 1827.22n 0 1827.23n 1 1827.24n 0 1827.25n 1
+ 1827.26n 0 1827.27n 1 1827.28n 0 1827.29n 1 1827.30n 0 1827.31n 1 1827.32n 0 1827.33n 1 1827.34n 0 1827.35n 1 1827.36n 0 1827.37n 1
+ 1827.38n 0 1827.39n 1 1827.40n 0 1827.41n 1 1827.42n 0 1827.43n 1 1827.44n 0 1827.45n 1 1827.46n 0 1827.47n 1 1827.48n 0 1827.49n 1
+ 1827.50n 0 1827.51n 1 1827.52n 0 1827.53n 1 1827.54n 0 1827.55n 1 1827.56n 0 1827.57n 1 1827.58n 0 1827.59n 1 1827.60n 0 1827.61n 1
+ 1827.62n 0 1827.63n 1 1827.64n 0 1827.65n 1 1827.66n 0 1827.67n 1 1827.68n 0 1827.69n 1 1827.70n 0 1827.71n 1 1827.72n 0 1827.73n 1
+ 1827.74n 0 1827.75n 1 1827.76n 0 1827.77n 1 1827.78n 0 1827.79n 1 1827.80n 0 1827.81n 1 1827.82n 0 1827.83n 1 1827.84n 0 1827.85n 1
+ 1827.86n 0 1827.87n 1 1827.88n 0 1827.89n 1 1827.90n 0 1827.91n 1 1827.92n 0 1827.93n 1 1827.94n 0 1827.95n 1 1827.96n 0 1827.97n 1
+ 1827.98n 0 1827.99n 1 1828.00n 0 1828.01n 1 1828.02n 0 1828.03n 1 1828.04n 0 1828.05n 1 1828.06n 0 1828.07n 1 1828.08n 0 1828.09n 1
+ 1828.10n 0 1828.11n 1 1828.12n 0 1828.13n 1 1828.14n 0 1828.15n 1 1828.16n 0 1828.17n 1 1828.18n 0 1828.19n 1 1828.20n 0 1828.21n 1
+ 1828.22n 0 1828.23n 1 1828.24n 0 1828.25n 1 1828.26n 0 1828.27n 1 1828.28n 0 1828.29n 1 1828.30n 0 1828.31n 1 1828.32n 0 1828.33n 1
+ 1828.34n 0 1828.35n 1 1828.36n 0 1828.37n 1 1828.38n 0 1828.39n 1 1828.40n 0 1828.41n 1 1828.42n 0 1828.43n 1 1828.44n 0 1828.45n 1
+ 1828.46n 0 1828.47n 1 1828.48n 0 1828.49n 1 1828.50n 0 1828.51n 1 1828.52n 0 1828.53n 1 1828.54n 0 1828.55n 1 1828.56n 0 1828.57n 1
+ 1828.58n 0 1828.59n 1 1828.60n 0 1828.61n 1 1828.62n 0 1828.63n 1 1828.64n 0 1828.65n 1 1828.66n 0 1828.67n 1 1828.68n 0 1828.69n 1
+ 1828.70n 0 1828.71n 1 1828.72n 0 1828.73n 1 1828.74n 0 1828.75n 1 1828.76n 0 1828.77n 1 1828.78n 0 1828.79n 1 1828.80n 0 1828.81n 1
+ 1828.82n 0 1828.83n 1 1828.84n 0 1828.85n 1 1828.86n 0 1828.87n 1 1828.88n 0 1828.89n 1 1828.90n 0 1828.91n 1 1828.92n 0 1828.93n 1
+ 1828.94n 0 1828.95n 1 1828.96n 0 1828.97n 1 1828.98n 0 1828.99n 1 1829.00n 0 1829.01n 1 1829.02n 0 1829.03n 1 1829.04n 0 1829.05n 1
+ 1829.06n 0 1829.07n 1 1829.08n 0 1829.09n 1 1829.10n 0 1829.11n 1 1829.12n 0 1829.13n 1 1829.14n 0 1829.15n 1 1829.16n 0 1829.17n 1
+ 1829.18n 0 1829.19n 1 1829.20n 0 1829.21n 1 1829.22n 0 1829.23n 1 1829.24n 0 1829.25n 1 1829.26n 0 1829.27n 1 1829.28n 0 1829.29n 1
+ 1829.30n 0 1829.31n 1 1829.32n 0 1829.33n 1 1829.34n 0 1829.35n 1 1829.36n 0 1829.37n 1 1829.38n 0 1829.39n 1 1829.40n 0 1829.41n 1
+ 1829.42n 0 1829.43n 1 1829.44n 0 1829.45n 1 1829.46n 0 1829.47n 1 1829.48n 0 1829.49n 1 1829.50n 0 1829.51n 1 1829.52n 0 1829.53n 1
+ 1829.54n 0 1829.55n 1 1829.56n 0 1829.57n 1 1829.58n 0 1829.59n 1 1829.60n 0 1829.61n 1 1829.62n 0 1829.63n 1 1829.64n 0 1829.65n 1
+ 1829.66n 0 1829.67n 1 1829.68n 0 1829.69n 1 1829.70n 0 1829.71n 1 1829.72n 0 1829.73n 1 1829.74n 0 1829.75n 1 1829.76n 0 1829.77n 1
+ 1829.78n 0 1829.79n 1 1829.80n 0 1829.81n 1 1829.82n 0 1829.83n 1 1829.84n 0 1829.85n 1 1829.86n 0 1829.87n 1 1829.88n 0 1829.89n 1
+ 1829.90n 0 1829.91n 1 1829.92n 0 1829.93n 1 1829.94n 0 1829.95n 1 1829.96n 0 1829.97n 1 1829.98n 0 1829.99n 1 1830.00n 0 1830.01n 1
+ 1830.02n 0 1830.03n 1 1830.04n 0 1830.05n 1 1830.06n 0 1830.07n 1 1830.08n 0 1830.09n 1 1830.10n 0 1830.11n 1 1830.12n 0 1830.13n 1
+ 1830.14n 0 1830.15n 1 1830.16n 0 1830.17n 1 1830.18n 0 1830.19n 1 1830.20n 0 1830.21n 1 1830.22n 0 1830.23n 1 1830.24n 0 1830.25n 1
+ 1830.26n 0 1830.27n 1 1830.28n 0 1830.29n 1 1830.30n 0 1830.31n 1 1830.32n 0 1830.33n 1 1830.34n 0 1830.35n 1 1830.36n 0 1830.37n 1
+ 1830.38n 0 1830.39n 1 1830.40n 0 1830.41n 1 1830.42n 0 1830.43n 1 1830.44n 0 1830.45n 1 1830.46n 0 1830.47n 1 1830.48n 0 1830.49n 1
+ 1830.50n 0 1830.51n 1 1830.52n 0 1830.53n 1 1830.54n 0 1830.55n 1 1830.56n 0 1830.57n 1 1830.58n 0 1830.59n 1 1830.60n 0 1830.61n 1
+ 1830.62n 0 1830.63n 1 1830.64n 0 1830.65n 1 1830.66n 0 1830.67n 1 1830.68n 0 1830.69n 1 1830.70n 0 1830.71n 1 1830.72n 0 1830.73n 1
+ 1830.74n 0 1830.75n 1 1830.76n 0 1830.77n 1 1830.78n 0 1830.79n 1 1830.80n 0 1830.81n 1 1830.82n 0 1830.83n 1 1830.84n 0 1830.85n 1
+ 1830.86n 0 1830.87n 1 1830.88n 0 1830.89n 1 1830.90n 0 1830.91n 1 1830.92n 0 1830.93n 1 1830.94n 0 1830.95n 1 1830.96n 0 1830.97n 1
+ 1830.98n 0 1830.99n 1 1831.00n 0 1831.01n 1 1831.02n 0 1831.03n 1 1831.04n 0 1831.05n 1 1831.06n 0 1831.07n 1 1831.08n 0 1831.09n 1
+ 1831.10n 0 1831.11n 1 1831.12n 0 1831.13n 1 1831.14n 0 1831.15n 1 1831.16n 0 1831.17n 1 1831.18n 0 1831.19n 1 1831.20n 0 1831.21n 1
+ 1831.22n 0 1831.23n 1 1831.24n 0 1831.25n 1 1831.26n 0 1831.27n 1 1831.28n 0 1831.29n 1 1831.30n 0 1831.31n 1 1831.32n 0 1831.33n 1
+ 1831.34n 0 1831.35n 1 1831.36n 0 1831.37n 1 1831.38n 0 1831.39n 1 1831.40n 0 1831.41n 1 1831.42n 0 1831.43n 1 1831.44n 0 1831.45n 1
+ 1831.46n 0 1831.47n 1 1831.48n 0 1831.49n 1 1831.50n 0 1831.51n 1 1831.52n 0 1831.53n 1 1831.54n 0 1831.55n 1 1831.56n 0 1831.57n 1
+ 1831.58n 0 1831.59n 1 1831.60n 0 1831.61n 1 1831.62n 0 1831.63n 1 1831.64n 0 1831.65n 1 1831.66n 0 1831.67n 1 1831.68n 0 1831.69n 1
+ 1831.70n 0 1831.71n 1 1831.72n 0 1831.73n 1 1831.74n 0 1831.75n 1 1831.76n 0 1831.77n 1 1831.78n 0 1831.79n 1 1831.80n 0 1831.81n 1
+ 1831.82n 0 1831.83n 1 1831.84n 0 1831.85n 1 1831.86n 0 1831.87n 1 1831.88n 0 1831.89n 1 1831.90n 0 1831.91n 1 1831.92n 0 1831.93n 1
+ 1831.94n 0 1831.95n 1 1831.96n 0 1831.97n 1 1831.98n 0 1831.99n 1 1832.00n 0 2424.00n 0 2424.01n 1 2424.02n 0 2424.03n 1 2424.04n 0
+ 2424.05n 1 2424.06n 0 2424.07n 1 2424.08n 0 2424.09n 1 2424.10n 0 2424.11n 1 2424.12n 0 2424.13n 1 2424.14n 0 2424.15n 1 2424.16n 0
+ 2424.17n 1 2424.18n 0 2424.19n 1 2424.20n 0 2424.21n 1 2424.22n 0 2424.23n 1 2424.24n 0 2424.25n 1 2424.26n 0 2424.27n 1 2424.28n 0
+ 2424.29n 1 2424.30n 0 2424.31n 1 2424.32n 0 2424.33n 1 2424.34n 0 2424.35n 1 2424.36n 0 2424.37n 1 2424.38n 0 2424.39n 1 2424.40n 0
+ 2424.41n 1 2424.42n 0 2424.43n 1 2424.44n 0 2424.45n 1 2424.46n 0 2424.47n 1 2424.48n 0 2424.49n 1 2424.50n 0 2424.51n 1 2424.52n 0
+ 2424.53n 1 2424.54n 0 2424.55n 1 2424.56n 0 2424.57n 1 2424.58n 0 2424.59n 1 2424.60n 0 2424.61n 1 2424.62n 0 2424.63n 1 2424.64n 0
+ 2424.65n 1 2424.66n 0 2424.67n 1 2424.68n 0 2424.69n 1 2424.70n 0 2424.71n 1 2424.72n 0 2424.73n 1 2424.74n 0 2424.75n 1 2424.76n 0
+ 2424.77n 1 2424.78n 0 2424.79n 1 2424.80n 0 2424.81n 1 2424.82n 0 2424.83n 1 2424.84n 0 2424.85n 1 2424.86n 0 2424.87n 1 2424.88n 0
+ 2424.89n 1 2424.90n 0 2424.91n 1 2424.92n 0 2424.93n 1 2424.94n 0 2424.95n 1 2424.96n 0 2424.97n 1 2424.98n 0 2424.99n 1 2425.00n 0
+ 2425.01n 1 2425.02n 0 2425.03n 1 2425.04n 0 2425.05n 1 2425.06n 0 2425.07n 1 2425.08n 0 2425.09n 1 2425.10n 0 2425.11n 1 2425.12n 0
+ 2425.13n 1 2425.14n 0 2425.15n 1 2425.16n 0 2425.17n 1 2425.18n 0 2425.19n 1 2425.20n 0 2425.21n 1 2425.22n 0 2425.23n 1 2425.24n 0
+ 2425.25n 1 2425.26n 0 2425.27n 1 2425.28n 0 2425.29n 1 2425.30n 0 2425.31n 1 2425.32n 0 2425.33n 1 2425.34n 0 2425.35n 1 2425.36n 0
+ 2425.37n 1 2425.38n 0 2425.39n 1 2425.40n 0 2425.41n 1 2425.42n 0 2425.43n 1 2425.44n 0 2425.45n 1 2425.46n 0 2425.47n 1 2425.48n 0
+ 2425.49n 1 2425.50n 0 2425.51n 1 2425.52n 0 2425.53n 1 2425.54n 0 2425.55n 1 2425.56n 0 2425.57n 1 2425.58n 0 2425.59n 1 2425.60n 0
+ 2425.61n 1 2425.62n 0 2425.63n 1 2425.64n 0 2425.65n 1 2425.66n 0 2425.67n 1 2425.68n 0 2425.69n 1 2425.70n 0 2425.71n 1 2425.72n 0
+ 2425.73n 1 2425.74n 0 2425.75n 1 2425.76n 0 2425.77n 1 2425.78n 0 2425.79n 1 2425.80n 0 2425.81n 1 2425.82n 0 2425.83n 1 2425.84n 0
+ 2425.85n 1 2425.86n 0 2425.87n 1 2425.88n 0 2425.89n 1 2425.90n 0 2425.91n 1 2425.92n 0 2425.93n 1 2425.94n 0 2425.95n 1 2425.96n 0
+ 2425.97n 1 2425.98n 0 2425.99n 1 2426.00n 0 2426.01n 1 2426.02n 0 2426.03n 1 2426.04n 0 2426.05n 1 2426.06n 0 2426.07n 1 2426.08n 0
+ 2426.09n 1 2426.10n 0 2426.11n 1 2426.12n 0 2426.13n 1 2426.14n 0 2426.15n 1 2426.16n 0 2426.17n 1 2426.18n 0 2426.19n 1 2426.20n 0
+ 2426.21n 1 2426.22n 0 2426.23n 1 2426.24n 0 2426.25n 1 2426.26n 0 2426.27n 1 2426.28n 0 2426.29n 1 2426.30n 0 2426.31n 1 2426.32n 0
+ 2426.33n 1 2426.34n 0 2426.35n 1 2426.36n 0 2426.37n 1 2426.38n 0 2426.39n 1 2426.40n 0 2426.41n 1 2426.42n 0 2426.43n 1 2426.44n 0
+ 2426.45n 1 2426.46n 0 2426.47n 1 2426.48n 0 2426.49n 1 2426.50n 0 2426.51n 1 2426.52n 0 2426.53n 1 2426.54n 0 2426.55n 1 2426.56n 0
+ 2426.57n 1 2426.58n 0 2426.59n 1 2426.60n 0 2426.61n 1 2426.62n 0 2426.63n 1 2426.64n 0 2426.65n 1 2426.66n 0 2426.67n 1 2426.68n 0
+ 2426.69n 1 2426.70n 0 2426.71n 1 2426.72n 0 2426.73n 1 2426.74n 0 2426.75n 1 2426.76n 0 2426.77n 1 2426.78n 0 2426.79n 1 2426.80n 0
+ 2426.81n 1 2426.82n 0 2426.83n 1 2426.84n 0 2426.85n 1 2426.86n 0 2426.87n 1 2426.88n 0 2426.89n 1 2426.90n 0 2426.91n 1 2426.92n 0
+ 2426.93n 1 2426.94n 0 2426.95n 1 2426.96n 0 2426.97n 1 2426.98n 0 2426.99n 1 2427.00n 0 2427.01n 1 2427.02n 0 2427.03n 1 2427.04n 0
+ 2427.05n 1 2427.06n 0 2427.07n 1 2427.08n 0 2427.09n 1 2427.10n 0 2427.11n 1 2427.12n 0 2427.13n 1 2427.14n 0 2427.15n 1 2427.16n 0
+ 2427.17n 1 2427.18n 0 2427.19n 1 2427.20n 0 2427.21n 1 2427.22n 0 2427.23n 1 2427.24n 0 2427.25n 1 2427.26n 0 2427.27n 1 2427.28n 0
+ 2427.29n 1 2427.30n 0 2427.31n 1 2427.32n 0 2427.33n 1 2427.34n 0 2427.35n 1 2427.36n 0 2427.37n 1 2427.38n 0 2427.39n 1 2427.40n 0
+ 2427.41n 1 2427.42n 0 2427.43n 1 2427.44n 0 2427.45n 1 2427.46n 0 2427.47n 1 2427.48n 0 2427.49n 1 2427.50n 0 2427.51n 1 2427.52n 0
+ 2427.53n 1 2427.54n 0 2427.55n 1 2427.56n 0 2427.57n 1 2427.58n 0 2427.59n 1 2427.60n 0 2427.61n 1 2427.62n 0 2427.63n 1 2427.64n 0
+ 2427.65n 1 2427.66n 0 2427.67n 1 2427.68n 0 2427.69n 1 2427.70n 0 2427.71n 1 2427.72n 0 2427.73n 1 2427.74n 0 2427.75n 1 2427.76n 0
+ 2427.77n 1 2427.78n 0 2427.79n 1 2427.80n 0 2427.81n 1 2427.82n 0 2427.83n 1 2427.84n 0 2427.85n 1 2427.86n 0 2427.87n 1 2427.88n 0
+ 2427.89n 1 2427.90n 0 2427.91n 1 2427.92n 0 2427.93n 1 2427.94n 0 2427.95n 1 2427.96n 0 2427.97n 1 2427.98n 0 2427.99n 1 2428.00n 0
+ 2428.01n 1 2428.02n 0 2428.03n 1 2428.04n 0 2428.05n 1 2428.06n 0 2428.07n 1 2428.08n 0 2428.09n 1 2428.10n 0 2428.11n 1 2428.12n 0
+ 2428.13n 1 2428.14n 0 2428.15n 1 2428.16n 0 2428.17n 1 2428.18n 0 2428.19n 1 2428.20n 0 2428.21n 1 2428.22n 0 2428.23n 1 2428.24n 0
+ 2428.25n 1 2428.26n 0 2428.27n 1 2428.28n 0 2428.29n 1 2428.30n 0 2428.31n 1 2428.32n 0 2428.33n 1 2428.34n 0 2428.35n 1 2428.36n 0
+ 2428.37n 1 2428.38n 0 2428.39n 1 2428.40n 0 2428.41n 1 2428.42n 0 2428.43n 1 2428.44n 0 2428.45n 1 2428.46n 0 2428.47n 1 2428.48n 0
+ 2428.49n 1 2428.50n 0 2428.51n 1 2428.52n 0 2428.53n 1 2428.54n 0 2428.55n 1 2428.56n 0 2428.57n 1 2428.58n 0 2428.59n 1 2428.60n 0
+ 2428.61n 1 2428.62n 0 2428.63n 1 2428.64n 0 2428.65n 1 2428.66n 0 2428.67n 1 2428.68n 0 2428.69n 1 2428.70n 0 2428.71n 1 2428.72n 0
+ 2428.73n 1 2428.74n 0 2428.75n 1 2428.76n 0 2428.77n 1 2428.78n 0 2428.79n 1 2428.80n 0 2428.81n 1 2428.82n 0 2428.83n 1 2428.84n 0
+ 2428.85n 1 2428.86n 0 2428.87n 1 2428.88n 0 2428.89n 1 2428.90n 0 2428.91n 1 2428.92n 0 2428.93n 1 2428.94n 0 2428.95n 1 2428.96n 0
+ 2428.97n 1 2428.98n 0 2428.99n 1 2429.00n 0 2429.01n 1 2429.02n 0 2429.03n 1 2429.04n 0 2429.05n 1 2429.06n 0 2429.07n 1 2429.08n 0
+ 2429.09n 1 2429.10n 0 2429.11n 1 2429.12n 0 2429.13n 1 2429.14n 0 2429.15n 1 2429.16n 0 2429.17n 1 2429.18n 0 2429.19n 1 2429.20n 0
+ 2429.21n 1 2429.22n 0 2429.23n 1 2429.24n 0 2429.25n 1 2429.26n 0 2429.27n 1 2429.28n 0 2429.29n 1 2429.30n 0 2429.31n 1 2429.32n 0
+ 2429.33n 1 2429.34n 0 2429.35n 1 2429.36n 0 2429.37n 1 2429.38n 0 2429.39n 1 2429.40n 0 2429.41n 1 2429.42n 0 2429.43n 1 2429.44n 0
+ 2429.45n 1 2429.46n 0 2429.47n 1 2429.48n 0 2429.49n 1 2429.50n 0 2429.51n 1 2429.52n 0 2429.53n 1 2429.54n 0 2429.55n 1 2429.56n 0
+ 2429.57n 1 2429.58n 0 2429.59n 1 2429.60n 0 2429.61n 1 2429.62n 0 2429.63n 1 2429.64n 0 2429.65n 1 2429.66n 0 2429.67n 1 2429.68n 0
+ 2429.69n 1 2429.70n 0 2429.71n 1 2429.72n 0 2429.73n 1 2429.74n 0 2429.75n 1 2429.76n 0 2429.77n 1 2429.78n 0 2429.79n 1 2429.80n 0
+ 2429.81n 1 2429.82n 0 2429.83n 1 2429.84n 0 2429.85n 1 2429.86n 0 2429.87n 1 2429.88n 0 2429.89n 1 2429.90n 0 2429.91n 1 2429.92n 0
+ 2429.93n 1 2429.94n 0 2429.95n 1 2429.96n 0 2429.97n 1 2429.98n 0 2429.99n 1 2430.00n 0 2430.01n 1 2430.02n 0 2430.03n 1 2430.04n 0
+ 2430.05n 1 2430.06n 0 2430.07n 1 2430.08n 0 2430.09n 1 2430.10n 0 2430.11n 1 2430.12n 0 2430.13n 1 2430.14n 0 2430.15n 1 2430.16n 0
+ 2430.17n 1 2430.18n 0 2430.19n 1 2430.20n 0 2430.21n 1 2430.22n 0 2430.23n 1 2430.24n 0 2430.25n 1 2430.26n 0 2430.27n 1 2430.28n 0
+ 2430.29n 1 2430.30n 0 2430.31n 1 2430.32n 0 2430.33n 1 2430.34n 0 2430.35n 1 2430.36n 0 2430.37n 1 2430.38n 0 2430.39n 1 2430.40n 0
+ 2430.41n 1 2430.42n 0 2430.43n 1 2430.44n 0 2430.45n 1 2430.46n 0 2430.47n 1 2430.48n 0 2430.49n 1 2430.50n 0 2430.51n 1 2430.52n 0
+ 2430.53n 1 2430.54n 0 2430.55n 1 2430.56n 0 2430.57n 1 2430.58n 0 2430.59n 1 2430.60n 0 2430.61n 1 2430.62n 0 2430.63n 1 2430.64n 0
+ 2430.65n 1 2430.66n 0 2430.67n 1 2430.68n 0 2430.69n 1 2430.70n 0 2430.71n 1 2430.72n 0 2430.73n 1 2430.74n 0 2430.75n 1 2430.76n 0
+ 2430.77n 1 2430.78n 0 2430.79n 1 2430.80n 0 2430.81n 1 2430.82n 0 2430.83n 1 2430.84n 0 2430.85n 1 2430.86n 0 2430.87n 1 2430.88n 0
+ 2430.89n 1 2430.90n 0 2430.91n 1 2430.92n 0 2430.93n 1 2430.94n 0 2430.95n 1 2430.96n 0 2430.97n 1 2430.98n 0 2430.99n 1 2431.00n 0
+ 2431.01n 1 2431.02n 0 2431.03n 1 2431.04n 0 2431.05n 1 2431.06n 0 2431.07n 1 2431.08n 0 2431.09n 1 2431.10n 0 2431.11n 1 2431.12n 0
+ 2431.13n 1 2431.14n 0 2431.15n 1 2431.16n 0 2431.17n 1 2431.18n 0 2431.19n 1 2431.20n 0 2431.21n 1 2431.22n 0 2431.23n 1 2431.24n 0
+ 2431.25n 1 2431.26n 0 2431.27n 1 2431.28n 0 2431.29n 1 2431.30n 0 2431.31n 1 2431.32n 0 2431.33n 1 2431.34n 0 2431.35n 1 2431.36n 0
+ 2431.37n 1 2431.38n 0 2431.39n 1 2431.40n 0 2431.41n 1 2431.42n 0 2431.43n 1 2431.44n 0 2431.45n 1 2431.46n 0 2431.47n 1 2431.48n 0
+ 2431.49n 1 2431.50n 0 2431.51n 1 2431.52n 0 2431.53n 1 2431.54n 0 2431.55n 1 2431.56n 0 2431.57n 1 2431.58n 0 2431.59n 1 2431.60n 0
+ 2431.61n 1 2431.62n 0 2431.63n 1 2431.64n 0 2431.65n 1 2431.66n 0 2431.67n 1 2431.68n 0 2431.69n 1 2431.70n 0 2431.71n 1 2431.72n 0
+ 2431.73n 1 2431.74n 0 2431.75n 1 2431.76n 0 2431.77n 1 2431.78n 0 2431.79n 1 2431.80n 0 2431.81n 1 2431.82n 0 2431.83n 1 2431.84n 0
+ 2431.85n 1 2431.86n 0 2431.87n 1 2431.88n 0 2431.89n 1 2431.90n 0 2431.91n 1 2431.92n 0 2431.93n 1 2431.94n 0 2431.95n 1 2431.96n 0
+ 2431.97n 1 2431.98n 0 2431.99n 1 2432.00n 0
+ )
